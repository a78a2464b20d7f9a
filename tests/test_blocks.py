import numpy as np
import pytest

from espmiller import blocks
from espmiller.measure import MeasurementError
from espmiller.netlist import Netlist


@pytest.fixture
def mixer(cases):
    return (cases / "mixer_cell.spice").read_text()


def lines(text):
    return [line.strip() for line in text.splitlines()]


def test_coupled_copy_shorts_the_coupling_and_tail_caps(mixer):
    text = lines(blocks.mixer_copy(mixer, "coupled"))
    assert ".subckt model_mixer inp inn lop lon outp outn vbn vcm_in vcm_lo vcc vee" in text
    for name, plus, minus in (("XCLOP", "lop", "qp"), ("XCLON", "lon", "qn"), ("XCINP", "inp", "bp"),
                              ("XCINN", "inn", "bn")):
        assert f"v{name} {plus} {minus} dc 0" in text
    # the cap between the tail halves too, so that the pair steers at DC
    assert "vXCE tailp tailn dc 0" in text
    assert not any("cap_cmim" in line for line in text)


def test_held_copy_holds_the_quad_bases(mixer):
    text = lines(blocks.mixer_copy(mixer, "held", -0.5))
    assert "vhold qp qn dc -0.5" in text
    assert sum("cap_cmim" in line for line in text) == 5


def test_every_copy_senses_quad_and_pair(mixer):
    netlist = Netlist(blocks.mixer_copy(mixer, "balanced"))
    subcircuit = netlist.subcircuits["model_mixer"]
    elements = {element.name.lower(): element for element in subcircuit.elements}
    assert elements["vsensep"].nodes == ["outp", "quad_collector_p"]
    assert elements["vpairp"].nodes == ["ea", "pair_collector_p"]
    assert elements["vpairn"].nodes == ["eb", "pair_collector_n"]
    # the quad device from qp to outp keeps its base and emitter and moves its collector
    assert elements["xq3"].nodes[:3] == ["quad_collector_p", "qp", "ea"]
    assert elements["xq1"].nodes[0] == "pair_collector_p"


def test_copy_of_a_mixer_without_its_lo_cap_fails(mixer):
    broken = "\n".join(line for line in mixer.splitlines() if not line.startswith("XCLOP"))
    with pytest.raises(MeasurementError, match="cap_cmim"):
        blocks.mixer_copy(broken, "held", 0.5)


def test_unknown_state_fails(mixer):
    with pytest.raises(MeasurementError):
        blocks.mixer_copy(mixer, "open")


def test_renamed_needs_its_subcircuit():
    with pytest.raises(MeasurementError):
        blocks.renamed(".subckt other a b\nr1 a b 1\n.ends\n", "mixer")


def test_fill_refuses_a_missing_placeholder():
    with pytest.raises(MeasurementError, match="{cells}"):
        blocks.fill("* deck\n.include {header}\n", {"header": "h.spice", "cells": "c.spice"})


def test_tanh_fit_recovers_its_parameters():
    voltage = np.linspace(-0.3, 0.3, 121)
    fit = blocks.fit_tanh(voltage, 2.5e-3 * np.tanh(voltage / (2 * 0.035)) + 1e-6)
    assert fit.current == pytest.approx(2.5e-3, rel=1e-3)
    assert fit.thermal_voltage == pytest.approx(0.035, rel=1e-3)
    assert fit.offset == pytest.approx(1e-6, abs=1e-8)


@pytest.mark.parametrize("current", [-np.tanh(np.linspace(-0.3, 0.3, 121) / 0.07), np.zeros(121)])
def test_tanh_fit_refuses_a_transfer_that_does_not_rise(current):
    with pytest.raises(MeasurementError):
        blocks.fit_tanh(np.linspace(-0.3, 0.3, 121), current)


def test_component_of_a_known_sine():
    time = np.linspace(0, 1e-9, 4001)
    values = 0.3 * np.cos(2 * np.pi * 28e9 * time - 0.4) + 0.1 * np.cos(2 * np.pi * 56e9 * time)
    found = blocks.component(time, values, 28e9, 10)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(found) == pytest.approx(-0.4, abs=1e-3)


def test_component_of_a_short_record_fails():
    time = np.linspace(0, 0.1e-9, 401)
    with pytest.raises(MeasurementError):
        blocks.component(time, np.cos(2 * np.pi * 28e9 * time), 28e9, 10)


def bench_writing(monkeypatch, name, text):
    """Stands in for the ngspice run, leaving one file or none, and for the cells' copies."""
    def simulate(folder, template, values, cells):
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / name).write_text(text)
        return ""
    monkeypatch.setattr(blocks, "simulate", simulate)
    monkeypatch.setattr(blocks, "cell_copies", lambda *arguments: "")


@pytest.mark.parametrize("text", [None, "", "frequency quad_real\n1e9 oops\n2e9 3\n",
                                  "time quad_real quad_imaginary output_real output_imaginary buffer_gain\n"])
def test_missing_or_garbled_loop_output_fails(tmp_path, monkeypatch, text):
    bench_writing(monkeypatch, "loop.txt", text)
    with pytest.raises(MeasurementError):
        blocks.loop_response(tmp_path, "", "h", "n")


@pytest.mark.parametrize("text", [None, "frequency onoise_spectrum\n1e4 1e-9\n", "frequency onoise_spectrum\n"
                                  "1e4 1e-9\n1e5 -1e-9\n1e6 1e-9\n"])
def test_missing_or_garbled_noise_output_fails(tmp_path, monkeypatch, text):
    bench_writing(monkeypatch, "noise.txt", text)
    with pytest.raises(MeasurementError):
        blocks.output_noise(tmp_path, "", "h", "n")


def test_missing_transfer_output_fails(tmp_path, monkeypatch):
    bench_writing(monkeypatch, "quad.txt", "v-sweep output_current\n-0.3 -1e-3\n")
    with pytest.raises(MeasurementError):
        blocks.transfers(tmp_path, "", "h", "n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such deck"):
        blocks.measure(tmp_path / "run", tmp_path, "h", "n", 56e9)
