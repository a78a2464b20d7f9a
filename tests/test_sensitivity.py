import re

import pytest

from espmiller import sensitivity
from espmiller.measure import MeasurementError

TEMPLATE = """sensitivity step
.include "{header}"
.include "{netlist}"
.param fin={fin} vin_pp={vin_pp}
.tran 0.1p 1.7n
.end
"""

# Stands in for ngspice: divides from THRESHOLD volts of input up, is flat below.
SIMULATOR = """#!{python}
import os, re, sys
import numpy as np

deck = open(sys.argv[2]).read()
for path in re.findall(r'\\.include "([^"]+)"', deck):
    open(path).read()
fin = float(re.search(r"fin=(\\S+)", deck)[1])
vin = float(re.search(r"vin_pp=(\\S+)", deck)[1])
mode = os.environ.get("FAKE_MODE", "")
if mode == "crash":
    print("Error: fatal error in ngspice, exit(1)")
    sys.exit(1)
if mode == "fallback":
    print("Note: Transient op started")
print("input_offset = 1.500000e-03")
if mode == "nowave":
    sys.exit(0)
time = np.arange(0.0, 1.7e-9, 0.1e-12)
amplitude = 0.2 if vin >= {threshold} else 0.0005
outp = 1.3 + 0.5 * amplitude * np.sin(np.pi * fin * time)
outn = 1.3 - 0.5 * amplitude * np.sin(np.pi * fin * time)
pins = 1.5 if mode == "loud" or mode == "loud_below" and vin < {threshold} else 0.8
if mode == "quiet_below" and vin < {threshold}:
    pins = 0.4
inp = 3.2 + 0.25 * pins * vin * np.sin(2 * np.pi * fin * time)
inn = 3.2 - 0.25 * pins * vin * np.sin(2 * np.pi * fin * time)
np.savetxt("wave.txt", np.column_stack([time, outp, outn, inp, inn]), fmt="%.9e",
           header="time v(outp) v(outn) v(inp) v(inn)", comments="")
"""


@pytest.fixture
def bench(tmp_path, monkeypatch, fake_simulator, signoff_run):
    fake_simulator(SIMULATOR.replace("{threshold}", "0.073"))
    run = signoff_run("* cells\n")
    template = tmp_path / "sensitivity.sp"
    template.write_text(TEMPLATE)
    monkeypatch.setenv("SIGNOFF_FIN", "56g")
    return template, run


def test_search_over_runs(bench, capsys):
    template, run = bench
    assert sensitivity.main([str(template)]) == 0
    lines = capsys.readouterr().out.splitlines()

    steps = [line for line in lines if line.startswith("# step")]
    assert len(steps) == 8
    assert re.fullmatch(r"# step 1 vin=10 pins=8 ratio=nan swing=nan fail", steps[0])
    assert re.fullmatch(r"# step 2 vin=200 pins=160 ratio=2(\.0+\d*)? swing=400(\.\d+)? pass", steps[1])
    assert sorted(path.name for path in run.iterdir() if path.is_dir()) == [f"step{n}" for n in range(1, 9)]

    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert set(figures) == {"min_input_mvpp", "input_offset_mv"}
    assert 73.0 <= float(figures["min_input_mvpp"]) <= 73.0 + 190.0 / 64
    assert float(figures["input_offset_mv"]) == pytest.approx(1.5)

    deck = (run / "step2" / "deck.sp").read_text()
    assert f'.include "{run / "header.spice"}"' in deck
    assert ".param fin=5.6e+10 vin_pp=0.2" in deck


def test_failed_run_is_an_error(bench, monkeypatch, capsys):
    template, _ = bench
    monkeypatch.setenv("FAKE_MODE", "crash")
    assert sensitivity.main([str(template)]) == 1
    captured = capsys.readouterr()
    assert "min_input_mvpp" not in captured.out
    assert "exited with code 1" in captured.err


def test_fallback_log_is_an_error(bench, monkeypatch, capsys):
    template, _ = bench
    monkeypatch.setenv("FAKE_MODE", "fallback")
    assert sensitivity.main([str(template)]) == 1
    assert "Transient op started" in capsys.readouterr().err


def test_missing_wave_is_an_error(bench, monkeypatch, capsys):
    template, _ = bench
    monkeypatch.setenv("FAKE_MODE", "nowave")
    assert sensitivity.main([str(template)]) == 1
    assert "wave.txt" in capsys.readouterr().err


def test_missing_netlist_is_an_error(bench, monkeypatch, capsys):
    template, run = bench
    (run / "cells.spice").unlink()
    assert sensitivity.main([str(template)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_template_without_placeholder():
    with pytest.raises(MeasurementError, match="netlist"):
        sensitivity.fill(".include {header}\n{fin} {vin_pp}\n", "h", "n", 56e9, 100.0)


def test_input_offset_absent(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 17013\n")
    assert sensitivity.input_offset(tmp_path / "run.log") is None


def test_pins_louder_than_vin_pp_fail(bench, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", "loud")
    template, run = bench
    assert sensitivity.main([str(template)]) == 1
    assert "more than vin_pp" in capsys.readouterr().err


def test_pins_louder_than_vin_pp_on_failing_steps_stand(bench, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", "loud_below")
    template, run = bench
    assert sensitivity.main([str(template)]) == 0
    assert "min_input_mvpp = 7" in capsys.readouterr().out


def test_quiet_pins_on_failing_steps_stand(bench, monkeypatch, capsys):
    # A mismatch sample's driver can leave less than 5 mVpp at the pins for the 10 mVpp step,
    # which fails whatever the pins saw.
    monkeypatch.setenv("FAKE_MODE", "quiet_below")
    template, run = bench
    assert sensitivity.main([str(template)]) == 0
    out = capsys.readouterr().out
    assert "pins=nan" in out and "min_input_mvpp = 7" in out

