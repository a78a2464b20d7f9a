import numpy as np
import pytest

from espmiller.measure import (MeasurementError, NoOutput, average, check_log, cycles_to_90pct, duty_cycle_pct,
                               feedthrough_dbc, pin_swing_mvpp, ratio, rising_crossings, swing_mvpp)
from espmiller.search import passes

FIN = 56e9
FOUT = 28e9
STEP = 0.1e-12
TURN_ON = 10e-12


def divided(amplitude=0.2, ripple=0.03, offset=0.005, stop=1.7e-9):
    # Ripple on cos(2 wt) leaves the peaks at +-amplitude while it stays below amplitude / 4.
    time = np.arange(0.0, stop, STEP)
    differential = amplitude * np.sin(2 * np.pi * FOUT * time) + ripple * np.cos(2 * np.pi * FIN * time) + offset
    return time, differential


def growing(t90_cycles, tau_cycles, periods=60):
    """A logistic envelope whose peak-to-peak reaches 90% of final at t90_cycles after turn-on."""
    time = np.arange(0.0, TURN_ON + periods / FOUT, STEP)
    cycles = (time - TURN_ON) * FOUT
    half = t90_cycles - tau_cycles * np.log(9.0)
    envelope = 0.2 / (1.0 + np.exp(-(cycles - half) / tau_cycles))
    return time, envelope * np.sin(2 * np.pi * cycles)


def test_divided_waveform():
    time, differential = divided()
    assert ratio(time, differential, FIN) == pytest.approx(2.0, rel=1e-3)
    assert swing_mvpp(time, differential, FOUT) == pytest.approx(400.0, rel=1e-2)


def test_divided_waveform_swapped_outputs():
    time, differential = divided()
    assert ratio(time, -differential, FIN) == pytest.approx(2.0, rel=1e-3)
    assert swing_mvpp(time, -differential, FOUT) == pytest.approx(400.0, rel=1e-2)
    assert passes(ratio(time, -differential, FIN), swing_mvpp(time, -differential, FOUT))


def test_ripple_adds_no_crossings():
    # This ripple crosses zero a second time each output period, 9 mV high, inside the hysteresis.
    time = np.arange(0.0, 1.7e-9, STEP)
    phase = 2 * np.pi * FOUT * time
    differential = 0.2 * np.sin(phase) + 0.12 * np.sin(2 * phase)
    sign_changes = np.count_nonzero((differential[:-1] <= 0) & (differential[1:] > 0))
    assert sign_changes > 1.9 * 1.7e-9 * FOUT
    assert ratio(time, differential, FIN) == pytest.approx(2.0, rel=1e-3)
    crossings = rising_crossings(time, differential, FIN)
    assert np.diff(crossings) == pytest.approx(np.full(crossings.size - 1, 1 / FOUT), rel=1e-3)


def test_feedthrough_is_ratio_one_and_fails():
    time = np.arange(0.0, 1.7e-9, STEP)
    differential = 0.2 * np.sin(2 * np.pi * FIN * time)
    measured = ratio(time, differential, FIN)
    assert measured == pytest.approx(1.0, rel=1e-3)
    assert not passes(measured, swing_mvpp(time, differential, FOUT))


def test_divide_by_three_is_ratio_three():
    time = np.arange(0.0, 3e-9, STEP)
    differential = 0.2 * np.sin(2 * np.pi * FIN / 3 * time)
    assert ratio(time, differential, FIN) == pytest.approx(3.0, rel=1e-3)


def test_flat_output_raises():
    time = np.arange(0.0, 1.7e-9, STEP)
    flat = 0.001 * np.sin(2 * np.pi * FOUT * time)
    with pytest.raises(NoOutput):
        ratio(time, flat, FIN)
    with pytest.raises(NoOutput):
        swing_mvpp(time, flat, FOUT)


def test_too_few_crossings_raise():
    time, differential = divided(stop=0.5e-9)
    with pytest.raises(NoOutput, match="crossings"):
        ratio(time, differential, FIN)


def test_output_that_stops_raises():
    time, differential = divided()
    differential[time > 1.2e-9] = 0.0
    with pytest.raises(NoOutput):
        ratio(time, differential, FIN)


def test_swing_window_longer_than_record_raises():
    time, differential = divided(stop=0.3e-9)
    with pytest.raises(MeasurementError, match="longer than the record"):
        swing_mvpp(time, differential, FOUT, cycles=10)


def test_swing_takes_only_the_last_cycles():
    time, differential = divided(ripple=0.0, offset=0.0)
    differential[time < 1.0e-9] *= 3.0
    assert swing_mvpp(time, differential, FOUT, cycles=10) == pytest.approx(400.0, rel=1e-3)


def test_pin_swing_window():
    time = np.arange(0.0, 1e-9, STEP)
    values = np.where(time < 0.5e-9, 0.3, 0.1) * np.sin(2 * np.pi * FIN * time)
    assert pin_swing_mvpp(time, values, 0.6e-9, 1e-9 - STEP) == pytest.approx(200.0, rel=1e-3)
    with pytest.raises(MeasurementError, match="outside the record"):
        pin_swing_mvpp(time, values, -0.1e-9, 0.5e-9)


def test_average_is_time_weighted():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 6.0])
    assert average(time, values, 0.0, 4.0) == pytest.approx((1.0 + 4.0 + 4.0) / 4.0)
    assert average(time, values, 0.5, 2.0) == pytest.approx((0.25 * (1.0 + 2.0) + 2.0) / 1.5)
    with pytest.raises(MeasurementError):
        average(time, values, 1.0, 5.0)


def jittered(stop=1.7e-9, shortest=0.05e-12, longest=0.25e-12, seed=7):
    """Time points with uneven steps, as ngspice gives them."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(2 * stop / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def pulses(time, duty, edge=2e-12, amplitude=0.2):
    """A pulse train at FOUT, positive for duty of each period at its zero crossings, with straight edges."""
    period = 1 / FOUT
    high = duty * period
    corners = [0.0, edge / 2, high - edge / 2, high + edge / 2, period - edge / 2, period]
    levels = [0.0, amplitude, amplitude, -amplitude, -amplitude, 0.0]
    return np.interp(np.mod(time, period), corners, levels)


@pytest.mark.parametrize("level, duty", [(0.0, 50.0), (0.1, 100 * (0.5 + np.arcsin(0.5) / np.pi)),
                                         (-0.1, 100 * (0.5 - np.arcsin(0.5) / np.pi))])
def test_duty_cycle_of_a_shifted_sine(level, duty):
    time = jittered()
    differential = 0.2 * np.sin(2 * np.pi * FOUT * time) + level
    assert duty_cycle_pct(time, differential, FOUT) == pytest.approx(duty, abs=0.01)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_cycle_of_pulses(duty):
    time = np.arange(0.0, 1.7e-9, STEP)
    assert duty_cycle_pct(time, pulses(time, duty), FOUT) == pytest.approx(100 * duty, abs=0.01)
    assert duty_cycle_pct(time, -pulses(time, duty), FOUT) == pytest.approx(100 * (1 - duty), abs=0.01)


def test_duty_cycle_takes_only_the_last_cycles():
    time = np.arange(0.0, 1.7e-9, STEP)
    differential = np.where(time < 1.0e-9, pulses(time, 0.3), pulses(time, 0.5))
    assert duty_cycle_pct(time, differential, FOUT, cycles=10) == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.0])
def test_feedthrough_of_a_known_component(phase):
    time = jittered()
    differential = (0.2 * np.sin(2 * np.pi * FOUT * time) + 0.002 * np.cos(2 * np.pi * FIN * time + phase)
                    + 0.05 * np.sin(6 * np.pi * FOUT * time) + 0.01)
    assert feedthrough_dbc(time, differential, FIN) == pytest.approx(-40.0, abs=0.02)


def test_feedthrough_of_pulses_is_their_second_harmonic():
    # A pulse train's harmonic n has amplitude |sin(n pi duty)| / n against the first, for short edges.
    time = np.arange(0.0, 1.7e-9, STEP / 10)
    measured = feedthrough_dbc(time, pulses(time, 0.4, edge=0.01e-12), FIN)
    assert measured == pytest.approx(20 * np.log10(abs(np.sin(2 * np.pi * 0.4)) / (2 * np.sin(np.pi * 0.4))), abs=0.05)


def test_feedthrough_of_a_clean_sine_is_far_down():
    time = jittered()
    assert feedthrough_dbc(time, 0.2 * np.sin(2 * np.pi * FOUT * time), FIN) < -90


def test_output_at_fin_alone_reads_far_up():
    time = np.arange(0.0, 1.7e-9, STEP)
    differential = 0.2 * np.sin(2 * np.pi * FIN * time) + 0.01 * np.sin(2 * np.pi * FOUT * time)
    assert feedthrough_dbc(time, differential, FIN) == pytest.approx(20 * np.log10(20), abs=0.05)


@pytest.mark.parametrize("function, frequency", [(duty_cycle_pct, FOUT), (feedthrough_dbc, FIN)])
def test_quality_of_a_short_record_raises(function, frequency):
    time, differential = divided(stop=0.3e-9)
    with pytest.raises(MeasurementError, match="longer than the record"):
        function(time, differential, frequency)


@pytest.mark.parametrize("function, frequency", [(duty_cycle_pct, FOUT), (feedthrough_dbc, FIN)])
def test_quality_of_a_flat_record_raises(function, frequency):
    time = np.arange(0.0, 1.7e-9, STEP)
    with pytest.raises(NoOutput):
        function(time, 0.001 * np.sin(2 * np.pi * FOUT * time) + 0.3, frequency)
    with pytest.raises(NoOutput):
        function(time, np.zeros_like(time), frequency)


def test_feedthrough_with_no_component_at_fout_raises():
    time = np.arange(0.0, 1.7e-9, STEP)
    with pytest.raises(NoOutput, match="fin / 2"):
        feedthrough_dbc(time, 0.2 * np.sin(2 * np.pi * FIN * time), FIN)


def test_feedthrough_on_coarse_steps_raises():
    time = np.arange(0.0, 1.7e-9, 1e-12)
    differential = 0.2 * np.sin(2 * np.pi * FOUT * time)
    with pytest.raises(MeasurementError, match="too coarse"):
        feedthrough_dbc(time, differential, FIN)


def test_cycles_to_90pct_known_answer():
    time, differential = growing(t90_cycles=12.0, tau_cycles=2.0)
    assert cycles_to_90pct(time, differential, FOUT, TURN_ON) == pytest.approx(12.0, abs=0.3)


def test_cycles_to_90pct_twice_as_slow():
    fast = cycles_to_90pct(*growing(12.0, 2.0), FOUT, TURN_ON)
    slow = cycles_to_90pct(*growing(24.0, 4.0), FOUT, TURN_ON)
    assert slow == pytest.approx(24.0, abs=0.3)
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_cycles_to_90pct_counts_the_last_dip():
    time, differential = growing(12.0, 2.0)
    cycles = (time - TURN_ON) * FOUT
    differential[(cycles > 20) & (cycles < 21)] *= 0.5
    assert cycles_to_90pct(time, differential, FOUT, TURN_ON) == pytest.approx(21.3, abs=0.1)


def test_cycles_to_90pct_unsettled_raises():
    time = np.arange(0.0, TURN_ON + 30 / FOUT, STEP)
    cycles = (time - TURN_ON) * FOUT
    rising = 0.01 * np.exp(np.clip(cycles, 0, None) / 5.0) * np.sin(2 * np.pi * cycles)
    with pytest.raises(MeasurementError, match="not settled"):
        cycles_to_90pct(time, rising, FOUT, TURN_ON)


def test_cycles_to_90pct_ending_low_raises():
    time, differential = growing(12.0, 2.0)
    cycles = (time - TURN_ON) * FOUT
    differential[cycles > 58] *= 0.85
    with pytest.raises(MeasurementError, match="not settled"):
        cycles_to_90pct(time, differential, FOUT, TURN_ON)


def test_cycles_to_90pct_short_record_raises():
    time, differential = growing(3.0, 1.0, periods=8)
    with pytest.raises(MeasurementError, match="periods"):
        cycles_to_90pct(time, differential, FOUT, TURN_ON)


def test_cycles_to_90pct_flat_raises():
    time = np.arange(0.0, TURN_ON + 30 / FOUT, STEP)
    with pytest.raises(NoOutput):
        cycles_to_90pct(time, np.zeros_like(time), FOUT, TURN_ON)


def test_clean_log_passes(cases):
    check_log((cases / "log_clean.log").read_text())


def test_transient_op_log_fails(cases):
    with pytest.raises(MeasurementError, match="(?i)stepping failed|transient op"):
        check_log((cases / "log_transient_op.log").read_text())


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Note: Transient op finished successfully",
    "Error: Transient op failed, timestep too small",
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
    'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "a"',
    "doAnalyses: iteration limit reached",
    "run simulation(s) aborted",
])
def test_log_failures(cases, line):
    clean = (cases / "log_clean.log").read_text()
    with pytest.raises(MeasurementError):
        check_log(clean + line + "\n")
    with pytest.raises(MeasurementError):
        check_log(clean + line.upper() + "\n")


def test_true_gmin_after_failed_dynamic_gmin_passes(cases):
    clean = (cases / "log_clean.log").read_text()
    check_log("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n" + clean)


def test_gmin_stepping_that_completes_passes(cases):
    clean = (cases / "log_clean.log").read_text()
    check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + clean)


def test_empty_log_fails():
    with pytest.raises(MeasurementError):
        check_log("  \n")
