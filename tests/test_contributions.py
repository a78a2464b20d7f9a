import math
import shutil
import subprocess

import pytest

from espmiller import contributions
from espmiller.measure import MeasurementError
from espmiller.netlist import Netlist


def test_sigma_of_the_kit_draw():
    # 10 % area sigma an instance: VT x 0.1, times the square root of 2 for a pair
    assert contributions.base_sigma_v(1, 27.0) == pytest.approx(3.656e-3, rel=1e-3)
    assert contributions.base_sigma_v(4, 27.0) == pytest.approx(1.828e-3, rel=1e-3)
    assert contributions.base_sigma_v(1, 27.0, pair=False) == pytest.approx(2.585e-3, rel=1e-3)
    assert contributions.base_sigma_v(1, 100.0) == pytest.approx(4.547e-3, rel=1e-3)


def test_case_from_numbers():
    assert contributions.parse_case("0.0", "-1.0") == ("input_pair", -1.0)
    assert contributions.parse_case("3", "2") == ("tia_pair", 2.0)
    for group, sigmas in (("1.5", "1"), ("99", "1"), (None, "1"), ("0", "plus"), ("-1", "1")):
        with pytest.raises(MeasurementError):
            contributions.parse_case(group, sigmas)


def test_base_source_on_every_unit(cases):
    netlist = Netlist((cases / "pair_loads.spice").read_text())
    said = contributions.force(netlist, "input_pair", 1.0, 27.0)
    # two units a side: VT x 0.1 x sqrt(2) / sqrt(2)
    assert said.startswith("input_pair: +2.586 mV at the bases of Xmixer_XQ1a, Xmixer_XQ1b")
    lines = netlist.text().splitlines()
    assert "Xmixer_XQ1a mixp forced_base1 tail vee npn13g2 Nx=1" in lines
    assert "vforced_base1 forced_base1 xmixer_bp dc 0.0025864925" in lines
    assert "Xmixer_XQ2a mixn xmixer_bn tail vee npn13g2 Nx=1" in lines


def test_resistor_scaled_by_its_multiplier(cases):
    netlist = Netlist((cases / "pair_loads.spice").read_text())
    said = contributions.force(netlist, "mixer_loads", -1.0, 27.0)
    factor = 1 - 0.55e-2 * 2 ** 0.5
    assert said == f"mixer_loads: X12 times {factor:.6g}"
    assert f"X12 vcc mixp vee rppd l=3u w=2u b=0 m={1 / factor:.9g}" in netlist.text().splitlines()


def test_missing_group_members_fail(cases):
    text = (cases / "pair_loads.spice").read_text()
    with pytest.raises(MeasurementError, match="no instance matches"):
        contributions.force(Netlist(text), "tia_pair", 1.0, 27.0)
    with pytest.raises(MeasurementError, match="no subcircuit holds the input pair"):
        contributions.force(Netlist(text.replace("X8 inp", "X8 inn")), "input_pair", 1.0, 27.0)
    with pytest.raises(MeasurementError, match="0 resistors between tiap and mixn"):
        contributions.force(Netlist(text), "feedback", 1.0, 27.0)
    doubled = text.replace("X13 vcc mixn", "X13 vcc mixp")
    with pytest.raises(MeasurementError, match="2 resistors between vcc and mixp"):
        contributions.force(Netlist(doubled), "mixer_loads", 1.0, 27.0)


def test_forced_base_moves_the_base(tmp_path, cases):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = Netlist((cases / "pair_loads.spice").read_text())
    contributions.force_base(netlist, ["xmixer_xq2*"], -0.004)
    (tmp_path / "deck.sp").write_text("forced base\n" + netlist.text() + (
        "vcc vcc 0 3\nvinp inp 0 1\nvinn inn 0 1\nxdut inp inn mixp mixn vcc 0 loop\n"
        ".control\nop\nprint v(xdut.forced_base1)-v(xdut.xmixer_bn) v(xdut.forced_base2)-v(xdut.xmixer_bn)\n.endc\n.end\n"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("v(")]
    assert printed == [pytest.approx(-0.004, abs=1e-7)] * 2


def test_tail_under_the_first_side(cases):
    netlist = Netlist((cases / "split_tail.spice").read_text())
    said = contributions.force(netlist, "mixer_tail", -3.0, 100.0)
    assert said == "mixer_tail: -13.64 mV at the bases of Xmixer_XQTP"
    lines = netlist.text().splitlines()
    assert "Xmixer_XQTP xmixer_tailp forced_base1 xmixer_tep vee npn13g2 nx=2" in lines
    assert "Xmixer_XQTN xmixer_tailn vbn xmixer_ten vee npn13g2 nx=2" in lines


def test_pair_without_tail_fails(cases):
    text = (cases / "split_tail.spice").read_text().replace("Xmixer_XQTP xmixer_tailp", "Xmixer_XQTP xmixer_other")
    with pytest.raises(MeasurementError, match="over its own tail"):
        contributions.force(Netlist(text), "mixer_tail", 1.0, 27.0)


def test_project_rows_name_their_groups():
    import tomllib
    from pathlib import Path

    project = tomllib.loads((Path(__file__).parent.parent / "signoff" / "espmiller.toml").read_text())
    groups = {row["name"]: contributions.parse_case(row["at"]["group"], 1)[0]
              for row in project["spec"] if "group" in row.get("at", {})}
    assert groups == {"min_input_56g_offset": "input_pair", "min_input_56g_tail_offset": "mixer_tail"}
    # the tail is forced to three sigma of the printed offset that the sigma row bounds
    rows = {row["name"]: row for row in project["spec"]}
    bound = rows["input_offset_sigma"]["max"]
    assert rows["input_offset_sigma"]["samples"] >= 20
    assert sorted(rows["min_input_56g_tail_offset"]["at"]["printed_mv"]) == pytest.approx([-3 * bound, 3 * bound])


def test_calibration_finds_the_printed_target():
    # a degenerated tail prints about a fifth of its base force, plus the circuit's own offset
    calls = []

    def printed(volts):
        calls.append(volts)
        return 0.0001 + 0.02 * math.tanh(volts / 0.1)

    volts, reached = contributions.calibrate(printed, -0.004, -0.0136)
    assert reached == pytest.approx(-0.004, rel=0.03)
    assert volts == pytest.approx(0.1 * math.atanh(-0.0041 / 0.02), rel=0.05)
    assert calls[:2] == [0.0, -0.0136]


def test_calibration_that_cannot_reach_fails():
    with pytest.raises(MeasurementError, match="does not move"):
        contributions.calibrate(lambda volts: 0.001, 0.004, 0.0136)
    with pytest.raises(MeasurementError, match="not 4 mV"):
        contributions.calibrate(lambda volts: 0.002 * math.tanh(volts / 0.01), 0.004, 0.0136)
