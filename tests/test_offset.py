import shutil
import subprocess

import pytest

from espmiller import offset
from espmiller.measure import MeasurementError
from espmiller.netlist import Netlist, instances

TEMPLATE = """sensitivity step
.include "{header}"
.include "{netlist}"
.include "{benches}/fixture.spice"
.param fin={fin} vin_pp={vin_pp}
.end
"""

# Stands in for ngspice: reads the forced source of xdut from the included netlist, prints it as the input
# offset, and divides from 73 mVpp up.
SIMULATOR = """#!{python}
import re, sys
import numpy as np

deck = open(sys.argv[2]).read()
forced = None
for path in re.findall(r'\\.include "([^"]+)"', deck):
    found = re.search(r"^vforced_offset\\d+ xdut\\.\\S+ \\S+ dc (\\S+)$", open(path).read(), re.MULTILINE)
    forced = float(found[1]) if found else forced
print(f"input_offset = {forced:.6e}")
fin = float(re.search(r"fin=(\\S+)", deck)[1])
vin = float(re.search(r"vin_pp=(\\S+)", deck)[1])
time = np.arange(0.0, 1.7e-9, 0.1e-12)
amplitude = 0.2 if vin >= 0.073 else 0.0005
outp = 1.3 + 0.5 * amplitude * np.sin(np.pi * fin * time)
inp = 3.2 + 0.2 * vin * np.sin(2 * np.pi * fin * time)
np.savetxt("wave.txt", np.column_stack([time, outp, 2.6 - outp, inp, 6.4 - inp]), fmt="%.9e",
           header="time v(outp) v(outn) v(inp) v(inn)", comments="")
"""


def paths(text, fixture):
    return instances(Netlist(text + "\n" + fixture), "mixer")


def test_mixer_insertion(cases):
    text = (cases / "mixer_input.spice").read_text()
    netlist = Netlist(text)
    where = offset.force_offset(netlist, offset.PLACES[0], paths(text, (cases / "mixer_fixture.spice").read_text()),
                                0.009)
    assert where == ("xdut.xmixer", "bp", "XRBP")
    lines = netlist.text().splitlines()
    assert "XRBP bp forced_bias vee rppd r=2k" in lines
    assert "XRBN vcm_in bn vee rppd r=2k" in lines
    assert lines[-2:] == ["vforced_offset1 xdut.xmixer.forced_bias vcm dc 0.009",
                          "vforced_offset2 xload.forced_bias vcm dc 0"]


def test_flat_loop_insertion(cases):
    text = (cases / "loop_flat.spice").read_text()
    netlist = Netlist(text)
    loop = [("xdut.xloop", {"inp": "inp", "vcm_in": "xdut.vcm_in"})]
    assert offset.force_offset(netlist, offset.PLACES[1], loop, -0.004) == ("xdut.xloop", "xmixer_bp", "X10")
    lines = netlist.text().splitlines()
    assert "X10 xmixer_bp forced_bias xmixer_rbp_body rppd w=1u l=8u" in lines
    assert "X12 vcm_in xmixer_bn xmixer_rbn_body rppd w=1u l=8u" in lines
    assert lines[-1] == "vforced_offset1 xdut.xloop.forced_bias xdut.vcm_in dc -0.004"


def test_without_bias_resistor_fails(cases):
    text = (cases / "mixer_input.spice").read_text().replace("XRBP bp vcm_in vee rppd r=2k\n", "")
    with pytest.raises(MeasurementError, match="0 rppd between bp and vcm_in"):
        offset.force_offset(Netlist(text), offset.PLACES[0], [("xdut.xmixer", {"vcm_in": "vcm"})], 0.009)


def test_without_instance_below_the_bench_fails(cases):
    text = (cases / "mixer_input.spice").read_text()
    with pytest.raises(MeasurementError, match="0 instances of mixer below xdut"):
        offset.force_offset(Netlist(text), offset.PLACES[0], [("xload", {"vcm_in": "vcm"})], 0.009)


def test_bases_move_by_the_offset(tmp_path, cases):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (cases / "mixer_input.spice").read_text()
    fixture = (cases / "mixer_fixture.spice").read_text()
    netlist = Netlist(text)
    offset.force_offset(netlist, offset.PLACES[0], paths(text, fixture), 0.009)
    (tmp_path / "deck.sp").write_text("forced offset\n" + netlist.text() + fixture + (
        ".control\nop\nprint v(xdut.xmixer.bp)-v(xdut.xmixer.bn) v(xload.bp)-v(xload.bn)\n.endc\n.end\n"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("v(")]
    assert printed == [pytest.approx(0.009, abs=1e-6), pytest.approx(0.0, abs=1e-6)]


@pytest.fixture
def bench(tmp_path, cases, monkeypatch, fake_simulator, signoff_run):
    fake_simulator(SIMULATOR)
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "sensitivity.spice").write_text(TEMPLATE)
    shutil.copy(cases / "mixer_fixture.spice", benches / "fixture.spice")
    run = signoff_run((cases / "mixer_input.spice").read_text())
    monkeypatch.setenv("SIGNOFF_FIN", "56g")
    return benches / "sensitivity.spice", run


def test_search_with_forced_offset(bench, capsys):
    template, run = bench
    assert offset.main([str(template), "--offset-mv", "9"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "# 9 mV in series with xdut.xmixer.XRBP, raising xdut.xmixer.bp"
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["forced_offset_mv"]) == 9
    assert float(figures["input_offset_mv"]) == pytest.approx(9)
    assert 73.0 <= float(figures["min_input_mvpp"]) <= 73.0 + 190.0 / 64
    assert f'.include "{run / "forced.spice"}"' in (run / "step1" / "deck.sp").read_text()


def test_offset_is_required(bench, capsys):
    template, _ = bench
    assert offset.main([str(template)]) == 1


def test_netlist_without_input_pair_fails(bench, capsys):
    template, run = bench
    (run / "cells.spice").write_text("* no mixer\n.subckt buffer a b\nr1 a b 1k\n.ends\n")
    assert offset.main([str(template), "--offset-mv", "9"]) == 1
    assert "0 subcircuits hold the input pair" in capsys.readouterr().err
