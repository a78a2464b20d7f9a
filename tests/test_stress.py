import shutil
import subprocess

import numpy as np
import pytest

from espmiller import stress
from espmiller.measure import MeasurementError
from espmiller.stress import npn_terminals, worst

TWO_LEVEL = [
    ("xdut.xpair.xq1", "b", "a", "xdut.node_t"),
    ("xdut.xpair.xq2", "xdut.mid", "xdut.ref", "xdut.node_t"),
    ("xdut.xpair.xcasc", "vcc", "b", "xdut.xpair.emit"),
    ("xdut.xtail", "xdut.node_t", "xbias", "0"),
    ("xq0", "vcc", "a", "b"),
]


def test_npn_terminals_two_levels(cases):
    assert npn_terminals((cases / "two_level.spice").read_text()) == TWO_LEVEL


def test_npn_terminals_port_count_mismatch():
    text = ".subckt cell a b\nxq1 a b 0 0 npn13g2\n.ends\nxdut n1 cell\n"
    with pytest.raises(MeasurementError, match="ports"):
        npn_terminals(text)


def test_npn_terminals_unterminated_subckt():
    with pytest.raises(MeasurementError, match=".ends"):
        npn_terminals(".subckt cell a b\nxq1 a b 0 0 npn13g2\n")


def test_npn_terminals_keeps_first_definition():
    text = (".subckt cell a\nxq1 a a inner 0 npn13g2\n.ends\n"
            ".subckt cell a\nxq9 a a 0 0 npn13g2\n.ends\n"
            "xdut n1 cell\n")
    assert npn_terminals(text) == [("xdut.xq1", "n1", "n1", "xdut.inner")]


def waves(**nodes):
    time = np.linspace(0.0, 1e-9, 101)
    return {"time": time, **{name: np.asarray(value, dtype=float) * np.ones_like(time) for name, value in nodes.items()}}


HIGH = ("xdut.xhigh", "c1", "b1", "e1")
LOW = ("xdut.xlow", "c2", "b2", "e2")


@pytest.mark.parametrize("levels, expected", [
    # xhigh has the larger VCE, xlow the only forward VBC
    (dict(c1=2.9, b1=2.0, e1=1.5, c2=2.0, b2=2.3, e2=1.3), (1.4, "xdut.xhigh", 0.3, "xdut.xlow")),
    # both forward, xlow more so
    (dict(c1=2.0, b1=2.1, e1=1.0, c2=1.6, b2=1.9, e2=1.2), (1.0, "xdut.xhigh", 0.3, "xdut.xlow")),
])
def test_worst_in_both_orders(levels, expected):
    for devices in ([HIGH, LOW], [LOW, HIGH]):
        result = worst(devices, waves(**levels))
        assert (result["vce_max_v"], result["vce_device"], result["vbc_max_v"], result["vbc_device"]) == (
            pytest.approx(expected[0]), expected[1], pytest.approx(expected[2]), expected[3])


def test_worst_is_instantaneous():
    time = np.linspace(0.0, 1e-9, 1001)
    levels = {"time": time, "c1": 1.5 + 0.3 * np.sin(2 * np.pi * 28e9 * time), "b1": np.full_like(time, 1.0),
              "e1": np.full_like(time, 0.2)}
    result = worst([HIGH], levels)
    assert result["vce_max_v"] == pytest.approx(1.6, abs=1e-3)
    assert result["vbc_max_v"] == pytest.approx(1.0 - 1.2, abs=1e-3)


def test_worst_in_a_time_window():
    time = np.linspace(0.0, 1e-9, 101)
    levels = {"time": time, "c1": np.where(time < 0.5e-9, 3.0, 1.0), "b1": np.zeros_like(time), "e1": np.zeros_like(time)}
    assert worst([HIGH], levels)["vce_max_v"] == pytest.approx(3.0)
    assert worst([HIGH], levels, time_window=(0.6e-9, 1e-9))["vce_max_v"] == pytest.approx(1.0)


def test_worst_reads_ground_and_prefixed_names():
    levels = {"time": np.zeros(3), "v(xdut.c)": np.array([1.0, 1.2, 1.1]), "xdut.b": np.full(3, 0.9)}
    result = worst([("xdut.xq", "xdut.c", "xdut.b", "0")], levels)
    assert result["vce_max_v"] == pytest.approx(1.2)
    assert result["vbc_max_v"] == pytest.approx(-0.1)


def test_worst_missing_node_is_named():
    levels = waves(c1=2.0, b1=1.0, e1=1.0, c2=2.0, e2=1.0)
    with pytest.raises(MeasurementError, match="b2.*xdut.xlow"):
        worst([HIGH, LOW], levels)


def test_worst_without_devices():
    with pytest.raises(MeasurementError):
        worst([], waves(c1=1.0))


def signoff_run(folder, cases):
    shutil.copy(cases / "stress_cells.spice", folder / "cells.spice")
    deck = (cases / "stress_deck.sp").read_text().replace("stress_cells.spice", "cells.spice")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr


def test_main_against_ngspice(tmp_path, cases, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    signoff_run(tmp_path, cases)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert stress.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert set(figures) == {"vce_max_v", "vbc_max_v"}
    # xq1: vcc 3.3 over its emitter at 0.3; xinner.xq2: input peak 1.2 over its collector at 0.5
    assert float(figures["vce_max_v"]) == pytest.approx(3.0, abs=1e-3)
    assert float(figures["vbc_max_v"]) == pytest.approx(0.7, abs=1e-3)
    comments = [line for line in lines if " = " not in line]
    assert comments == ["# worst vce: xdut.xq1; worst vbc: xdut.xinner.xq2; 2 npn13G2 checked"]


def test_main_below_an_instance(tmp_path, cases, monkeypatch, capsys):
    signoff_run(tmp_path, cases)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["--instance", "xdut.xinner"]) == 0
    out = capsys.readouterr().out
    assert "vce_max_v = 0.4" in out and "xdut.xq1" not in out
    assert stress.main(["--instance", "xnone"]) == 1


def test_main_with_fallback_log(tmp_path, cases, monkeypatch, capsys):
    signoff_run(tmp_path, cases)
    shutil.copy(cases / "log_transient_op.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "Dynamic gmin stepping failed" in captured.err


def test_main_without_raw(tmp_path, cases, monkeypatch, capsys):
    signoff_run(tmp_path, cases)
    (tmp_path / "stress.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main([]) == 1
    assert "stress.raw" in capsys.readouterr().err


def test_main_with_a_missing_include(tmp_path, cases, monkeypatch, capsys):
    signoff_run(tmp_path, cases)
    with open(tmp_path / "run.sp", "a") as deck:
        deck.write(".include nowhere.spice\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main([]) == 1
    assert "nowhere.spice" in capsys.readouterr().err


def test_npn_terminals_extracted_loop(cases):
    # flat, as signoff extracts the drawn loop: x1/n becomes x1_n, and wiring comes as C and R lines
    assert npn_terminals((cases / "extracted_loop.spice").read_text()) == [
        ("xdut.xmixer_xq1", "xdut.xmixer_ea", "xdut.xmixer_bp", "xdut.xmixer_tail"),
        ("xdut.xshifter_xqd", "vcc", "vcc", "xdut.xshifter_dc"),
    ]


def test_npn_terminals_extracted_device_short_of_nodes(cases):
    text = (cases / "extracted_loop.spice").read_text().replace("xmixer_bp xmixer_tail vee npn13g2", "xmixer_tail vee npn13g2")
    with pytest.raises(MeasurementError, match="c b e bn"):
        npn_terminals(text)
