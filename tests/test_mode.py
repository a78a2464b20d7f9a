import math

import numpy as np
import pytest

from espmiller import mode
from espmiller.measure import MeasurementError
from espmiller.netlist import Netlist

FREQUENCY = np.logspace(8, 11, 301)


def band_pass(gain, low, high, frequency=FREQUENCY):
    """A return -T = gain s/low / ((1 + s/low)(1 + s/high)), in phase at sqrt(low high)."""
    s = 1j * frequency
    return -gain * (s / low) / ((1 + s / low) * (1 + s / high))


def test_mode_at_its_zero_phase_crossing():
    # at sqrt(1 GHz x 9 GHz) = 3 GHz the return is j3 / (j3.333) = 0.9 of the gain, in phase
    values = mode.figures(FREQUENCY, band_pass(1.5, 1e9, 9e9))
    assert values["mode_gain"] == pytest.approx(1.35, rel=2e-3)
    assert values["mode_frequency_ghz"] == pytest.approx(3.0, rel=0.03)
    expected = -band_pass(1.5, 1e9, 9e9, np.array([26e9]))[0]
    assert values["straight_gain_26g"] == pytest.approx(abs(expected), rel=1e-3)
    assert values["straight_phase_26g_deg"] == pytest.approx(math.degrees(np.angle(expected)), abs=0.2)


def test_negative_feedback_has_no_in_phase_return():
    values = mode.figures(FREQUENCY, -band_pass(1.5, 1e9, 9e9))
    assert values["mode_gain"] < 0
    assert abs(values["straight_phase_26g_deg"]) > 90


def test_short_or_broken_table_fails():
    with pytest.raises(MeasurementError, match="fewer than 10"):
        mode.figures(FREQUENCY[:5], band_pass(1.0, 1e9, 9e9)[:5])
    broken = band_pass(1.0, 1e9, 9e9)
    broken[40] = complex("nan")
    with pytest.raises(MeasurementError, match="not finite"):
        mode.figures(FREQUENCY, broken)
    with pytest.raises(MeasurementError, match="does not span"):
        mode.figures(FREQUENCY[:200], band_pass(1.0, 1e9, 9e9)[:200])


def test_loop_opened_at_the_quad_bases(cases):
    netlist = Netlist((cases / "quad_opened.spice").read_text())
    place = mode.PLACES[1]
    sides = mode.open_loop(netlist, place)
    assert sides == [("vprobe_a", "xmixer_qp", "quad_a"), ("vprobe_b", "xmixer_qn", "quad_b")]
    volts = mode.force_input(netlist, place, 27.0, -3.0)
    # one unit a side: 3 x VT x 0.1 x sqrt(2)
    assert volts == pytest.approx(-3 * 3.656e-3, rel=1e-3)
    lines = netlist.text().splitlines()
    assert "Xmixer_XQ3 mixp quad_a xmixer_ea vee npn13g2 nx=4" in lines
    assert "Xmixer_XQ4 mixn quad_b xmixer_ea vee npn13g2 nx=4" in lines
    assert "vprobe_a xmixer_qp quad_a 0" in lines
    assert "Xmixer_XQ1 xmixer_ea forced_base1 xmixer_tail vee npn13g2 nx=4" in lines
    assert "Xmixer_XQ2 xmixer_eb xmixer_bn xmixer_tail vee npn13g2 nx=4" in lines


def test_loop_without_input_cap_fails(cases):
    text = (cases / "quad_opened.spice").read_text().replace("X8 inp xmixer_bp cap_cmim l=14.5u w=14.5u\n", "")
    netlist = Netlist(text)
    with pytest.raises(MeasurementError, match="0 cap_cmim on inp"):
        mode.force_input(netlist, mode.PLACES[1], 27.0, 1.0)


def test_tail_forced_under_the_first_side(cases):
    netlist = Netlist((cases / "split_tail.spice").read_text())
    place = mode.PLACES[1]
    volts = mode.force_input(netlist, place, 100.0, 3.0, tail=True)
    assert volts == pytest.approx(3 * 4.547e-3, rel=1e-3)
    lines = netlist.text().splitlines()
    assert "Xmixer_XQTP xmixer_tailp forced_base1 xmixer_tep vee npn13g2 nx=2" in lines
    assert "Xmixer_XQ1 xmixer_ea xmixer_bp xmixer_tailp vee npn13g2 nx=4" in lines
