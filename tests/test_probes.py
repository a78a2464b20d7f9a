import shutil
from pathlib import Path

import numpy as np
import pytest

from espmiller import probes
from espmiller.measure import MeasurementError
from espmiller.netlist import Netlist

TEMPLATE = Path(__file__).parents[1] / "benches" / "tia_loop.spice"


def probed(cases, name, place):
    return probed_text((cases / name).read_text(), place)


def probed_text(text, place):
    netlist = Netlist(text)
    placed = probes.insert_probes(netlist, place)
    return netlist.text().splitlines(), placed


def test_cell_insertion(cases):
    lines, placed = probed(cases, "tia_cell.spice", probes.PLACES[0])
    assert "XRFA outn probe_a vee rppd w=2u l=4.4u m=1 b=0" in lines
    assert "XRFB probe_b outp vee rppd w=2u l=4.4u m=1 b=0" in lines
    assert "XCFA outn probe_a cap_cmim w=1.4u l=1.4u m=1" in lines
    assert "XCFB outp probe_b cap_cmim w=1.4u l=1.4u m=1" in lines
    assert lines[-3:] == ["vprobe_a probe_a inp 0", "vprobe_b probe_b inn 0", ".ends"]
    # transistors, collector loads and the parasitic stay where they were
    for kept in ("XQA outn inp te vee npn13G2 Nx=4", "XRCB vcc outp vee rppd w=2u l=1.1u m=1 b=0", "C1 outp inn 0.2f"):
        assert kept in lines
    assert not any(line.startswith("+") for line in lines)
    assert [(probe.source, probe.moved, probe.others) for probe in placed] == [
        ("vprobe_a", ("XRFA", "XCFA"), ()), ("vprobe_b", ("XRFB", "XCFB"), ("C1",))]


def test_flat_loop_insertion(cases):
    lines, placed = probed(cases, "loop_flat.spice", probes.PLACES[1])
    assert "X3 probe_a tian xtia_rfa_body rppd w=2u l=4.4u" in lines
    assert "X5 tian probe_a cap_cmim w=1.4u l=1.4u" in lines
    assert "X4 tiap probe_b xtia_rfb_body rppd w=2u l=4.4u" in lines
    assert "X6 probe_b tiap cap_cmim w=1.4u l=1.4u" in lines
    assert "X1 tian mixp xtia_te vee npn13G2 Nx=4" in lines
    assert "vprobe_a probe_a mixp 0" in lines and "vprobe_b probe_b mixn 0" in lines
    assert placed[0].others == ("C0",)


def test_no_feedback_resistor_fails(cases):
    netlist = Netlist((cases / "tia_without_feedback.spice").read_text())
    with pytest.raises(MeasurementError, match="0 rppd between outn and inp"):
        probes.insert_probes(netlist, probes.PLACES[0])
    # nothing is half done
    assert "probe" not in netlist.text()


def test_feedback_without_capacitor(cases):
    text = (cases / "tia_cell.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XCF"))
    lines, placed = probed_text(text, probes.PLACES[0])
    assert "XRFA outn probe_a vee rppd w=2u l=4.4u m=1 b=0" in lines
    assert [(probe.source, probe.moved) for probe in placed] == [("vprobe_a", ("XRFA",)), ("vprobe_b", ("XRFB",))]


def test_two_feedback_capacitors_fail(cases):
    text = (cases / "tia_cell.spice").read_text().replace("C1 outp inn 0.2f", "XCF2 inn outp cap_cmim w=1u l=1u")
    with pytest.raises(MeasurementError, match=r"2 cap_cmim between outp and inn \(XCFB, XCF2\)"):
        probes.insert_probes(Netlist(text), probes.PLACES[0])


def test_wrong_place_fails(cases):
    with pytest.raises(MeasurementError, match="no subckt loop"):
        probes.insert_probes(Netlist((cases / "tia_cell.spice").read_text()), probes.PLACES[1])


def test_figures_from_log():
    log = "No. of Data Rows : 151\nphase_margin_deg = 1.0999511000e+02\nlow_frequency_gain = 2.3521248288e+00\n"
    assert probes.figures(log) == {"phase_margin_deg": pytest.approx(109.99511), "low_frequency_gain": pytest.approx(2.3521248)}


@pytest.mark.parametrize("log, message", [
    ("low_frequency_gain = 2.35\n", "0 lines of phase_margin_deg"),
    ("phase_margin_deg = 110\nphase_margin_deg = 111\nlow_frequency_gain = 2\n", "2 lines of phase_margin_deg"),
    ("phase_margin_deg = nan\nlow_frequency_gain = 2\n", "not finite"),
    ("phase_margin_deg = 1.1e+0x2\nlow_frequency_gain = 2\n", "not a number"),
])
def test_figures_garbled(log, message):
    with pytest.raises(MeasurementError, match=message):
        probes.figures(log)


@pytest.fixture
def bench(tmp_path, cases, signoff_run):
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(TEMPLATE, benches / "tia_loop.spice")
    shutil.copy(cases / "tia_ideal_fixture.spice", benches / "fixture.spice")
    run = signoff_run((cases / "tia_ideal.spice").read_text())
    return benches / "tia_loop.spice", run


def ideal_loop_gain(frequency):
    # the return ratio of one side's transconductor, as tia_ideal.spice sets it
    gm, load, load_c, feedback, feedback_c, input_c = 50e-3, 200.0, 100e-15, 600.0, 3e-15, 100e-15
    s = 2j * np.pi * frequency
    load_z = 1 / (1 / load + s * load_c)
    feedback_z = 1 / (1 / feedback + s * feedback_c)
    input_z = 1 / (s * input_c)
    output_z = 1 / (1 / load_z + 1 / (feedback_z + input_z))
    return gm * output_z * input_z / (feedback_z + input_z)


def test_phase_margin_of_an_ideal_pair(bench, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    template, run = bench
    assert probes.main([str(template)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))

    frequency = np.logspace(9, 12, 300001)
    gain = ideal_loop_gain(frequency)
    crossing = np.argmax(np.abs(gain) < 1)
    expected = 180 + np.degrees(np.angle(gain[crossing]))
    assert expected == pytest.approx(58.26, abs=0.05)
    assert float(figures["phase_margin_deg"]) == pytest.approx(expected, abs=0.3)
    assert float(figures["low_frequency_gain"]) == pytest.approx(abs(gain[0]), rel=1e-3)

    assert lines[0] == "# probe vprobe_a in xdut.xtia: xrfa, xcfa moved from inp"
    deck = (run / "deck.sp").read_text()
    # the inputs are ports, so they take the top level's names
    assert "let vforward = v(n1) - v(n2)" in deck
    assert "alter @v.xdut.xtia.vprobe_b[acphase] = 180" in deck
    assert "iinjecta 0 xdut.xtia.probe_a dc 0 ac 0" in deck


def test_netlist_without_feedback_fails(bench, cases, capsys):
    template, run = bench
    cells = run / "cells.spice"
    cells.write_text("".join(line for line in cells.read_text().splitlines(True) if not line.startswith("xrf")))
    assert probes.main([str(template)]) == 1
    captured = capsys.readouterr()
    assert "phase_margin_deg" not in captured.out
    assert "0 rppd between outn and inp" in captured.err


def test_tia_not_below_the_bench_instance_fails(bench, capsys):
    template, run = bench
    (template.parent / "fixture.spice").write_text(".subckt macro a b c d\nxtia a b c d tia\n.ends\nxother n1 n2 n3 n4 macro\n")
    assert probes.main([str(template)]) == 1
    assert "0 instances of tia below xdut" in capsys.readouterr().err


def test_missing_netlist_fails(bench, monkeypatch, capsys):
    template, run = bench
    (run / "cells.spice").unlink()
    assert probes.main([str(template)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_template_without_placeholder(bench, capsys):
    template, run = bench
    template.write_text(template.read_text().replace("{source_b}", "v.xdut.xtia.vprobe_b"))
    assert probes.main([str(template)]) == 1
    assert "{source_b}" in capsys.readouterr().err
