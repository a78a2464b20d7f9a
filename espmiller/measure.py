"""Transient measurements of the divider's output, input pins and supply."""

import math

import subprocess
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

FLAT_MV = 5.0
HYSTERESIS = 0.1
LOCAL_PERIODS = 2
MIN_SAMPLES_PER_PERIOD = 8
FOURIER_STEPS_PER_PERIOD = 32
SETTLED_PERIODS = 5
SETTLED_SPREAD = 0.1
MIN_STARTUP_PERIODS = 10

# ngspice's own wording, matched case-insensitively anywhere in a line.
LOG_FAILURES = (
    "transient op started",
    "transient op finished successfully",
    "transient op failed",
    "source stepping failed",
    "operating point could not be simulated",
    "timestep too small",
    "doanalyses: iteration limit",
    "simulation(s) aborted",
    "simulation interrupted",
)


class MeasurementError(Exception):
    """A figure that cannot be measured from what the run left."""


class NoOutput(MeasurementError):
    """The signal does not toggle: flat, or too few crossings."""


def _series(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"{name}: {values.shape} samples against {time.shape} time points")
    if time.size < 2:
        raise MeasurementError(f"{name}: {time.size} samples, at least 2 needed")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasurementError(f"{name}: the record holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name}: time runs backwards, so the record holds more than one run")
    return time, values


def _positive(frequency, name):
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"{name} must be a positive frequency, not {frequency!r}")
    return float(frequency)


def _window(time, start, stop):
    tolerance = 1e-9 * (time[-1] - time[0])
    if not stop > start:
        raise MeasurementError(f"empty window from {start:.6g} s to {stop:.6g} s")
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s reaches outside the record, {time[0]:.6g} s to {time[-1]:.6g} s")
    return max(start, time[0]), min(stop, time[-1])


def pin_swing_mvpp(time, values, start, stop):
    """Peak-to-peak in mV between start and stop."""
    time, values = _series(time, values, "signal")
    start, stop = _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 * MIN_SAMPLES_PER_PERIOD:
        raise MeasurementError(f"{np.count_nonzero(inside)} samples from {start:.6g} s to {stop:.6g} s: too coarse")

    swing = 1e3 * np.ptp(values[inside])
    if swing < FLAT_MV:
        raise NoOutput(f"flat signal: {swing:.3g} mVpp from {start:.6g} s to {stop:.6g} s")
    return swing


def _last_periods(time, fout, cycles):
    """Start of the last cycles output periods, checked against the record's length and sampling."""
    start = time[-1] - cycles / fout
    if start < time[0] - 1e-9 * (time[-1] - time[0]):
        raise MeasurementError(f"{cycles} output periods ({cycles / fout:.6g} s) are longer than the record")

    samples = np.count_nonzero(time >= start)
    if samples < MIN_SAMPLES_PER_PERIOD * cycles:
        raise MeasurementError(f"{samples} samples over {cycles} output periods: too coarse")
    return max(start, time[0])


def _clipped(time, values, start, stop):
    """The samples between start and stop, with the values at start and stop interpolated."""
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return points, levels


def swing_mvpp(time, differential, fout, cycles=10):
    """Peak-to-peak in mV over the last cycles output periods."""
    time, differential = _series(time, differential, "output")
    fout = _positive(fout, "fout")
    start = _last_periods(time, fout, cycles)
    return pin_swing_mvpp(time, differential, start, time[-1])


def average(time, values, start, stop):
    """Time-weighted mean between start and stop, trapezoidal."""
    time, values = _series(time, values, "signal")
    points, levels = _clipped(time, values, start, stop)
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)) / (points[-1] - points[0]))


def duty_cycle_pct(time, differential, fout, cycles=10):
    """Percentage of the last cycles output periods during which the output is positive.

    Each step counts as a straight line, so a zero crossing falls where it is interpolated."""
    time, differential = _series(time, differential, "output")
    fout = _positive(fout, "fout")
    start = _last_periods(time, fout, cycles)
    pin_swing_mvpp(time, differential, start, time[-1])  # raises where flat
    points, levels = _clipped(time, differential, start, time[-1])

    # positive part of each step: all, none, or the share on the positive side of its crossing
    first, second = levels[:-1], levels[1:]
    magnitude = np.abs(first) + np.abs(second)
    positive = np.maximum(first, 0) + np.maximum(second, 0)
    share = np.divide(positive, magnitude, out=np.zeros_like(magnitude), where=magnitude > 0)
    return float(100 * np.sum(share * np.diff(points)) / (points[-1] - points[0]))


def _amplitude(points, levels, frequency):
    """Amplitude of the component at frequency, trapezoidal over the samples."""
    product = levels * np.exp(-2j * np.pi * frequency * points)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(points))
    return float(2 * np.abs(integral) / (points[-1] - points[0]))


def feedthrough_dbc(time, differential, fin, cycles=10):
    """The output's component at fin against its component at fin / 2, in dB, over the last cycles output periods.

    The window holds whole periods of both, so with the output locked to fin / 2 neither leaks into the other
    or into any harmonic, and no taper is applied. An output that is not locked leaks, and its ratio fails.
    The input's feed-through and the output's own second harmonic both fall at fin, and are not told apart."""
    time, differential = _series(time, differential, "output")
    fin = _positive(fin, "fin")
    start = _last_periods(time, fin / 2, cycles)
    pin_swing_mvpp(time, differential, start, time[-1])  # raises where flat
    points, levels = _clipped(time, differential, start, time[-1])

    # Steps that lengthen on one half of the output period leak into fin: below -60 dBc at this bound, and
    # below -75 dBc at the decks' 0.25 ps.
    if np.diff(points).max() > 1 / (FOURIER_STEPS_PER_PERIOD * fin):
        raise MeasurementError(f"a step of {np.diff(points).max():.3g} s is too coarse for {fin:.4g} Hz")
    half = _amplitude(points, levels, fin / 2)
    if 2e3 * half < FLAT_MV:
        raise NoOutput(f"no component at fin / 2: {2e3 * half:.3g} mVpp")
    full = _amplitude(points, levels, fin)
    if full == 0:
        return -math.inf
    return float(20 * np.log10(full / half))


def _blackman_harris(points):
    """Four-term Blackman-Harris window: -92 dB sidelobes, main lobe within SPUR_LOBE_BINS bins of a tone."""
    phase = 2 * np.pi * np.arange(points) / points
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


SPUR_LOBE_BINS = 4
SPUR_GUARD_BINS = 1
SPUR_PADDING = 8
SPUR_HIGHEST = 4  # in units of fin
SPUR_MIN_CYCLES = 20


def spur_dbc(time, differential, fout, window):
    """The largest tone of the output that is no odd harmonic of fout, against the tone at fout, in dB, over the
    last whole output periods within window seconds; and the resolution (1 / that span) in Hz.

    Even harmonics of fout are multiples of fin, so the input's feed-through and the output's own even harmonics
    count as spurs, fin among them. DC is no tone. The search runs from DC to SPUR_HIGHEST fin, on a uniform
    resampling of the record with a Blackman-Harris window and zero-padding against scalloping; each odd harmonic
    and DC keep SPUR_LOBE_BINS + SPUR_GUARD_BINS bins to themselves."""
    time, differential = _series(time, differential, "output")
    fout = _positive(fout, "fout")
    window = _positive(window, "window")
    cycles = int(np.floor(window * fout * (1 + 1e-9)))
    if cycles < SPUR_MIN_CYCLES:
        raise MeasurementError(f"{cycles} output periods in {window:.3g} s, {SPUR_MIN_CYCLES} needed")
    start = _last_periods(time, fout, cycles)
    pin_swing_mvpp(time, differential, start, time[-1])  # raises where flat
    span = time[-1] - start

    # uniform steps no longer than the record's largest one inside the window
    inside = time >= start
    largest = np.diff(time[inside]).max() if np.count_nonzero(inside) > 1 else span
    highest = SPUR_HIGHEST * 2 * fout
    if largest > 1 / (4 * highest):
        raise MeasurementError(f"a step of {largest:.3g} s is too coarse for tones up to {highest:.4g} Hz")
    points = int(np.ceil(span / largest))
    uniform = start + span * np.arange(points) / points
    samples = np.interp(uniform, time, differential)
    samples = samples - samples.mean()

    size = SPUR_PADDING * points
    spectrum = np.abs(np.fft.rfft(samples * _blackman_harris(points), size))
    frequency = np.fft.rfftfreq(size, span / points)
    resolution = 1 / span

    near_fout = np.abs(frequency - fout) <= 0.5 * resolution
    fundamental = spectrum[near_fout].max()
    # a sine of amplitude a peaks at a N 0.35875 / 2 under this window
    tone_mvpp = 4e3 * fundamental / (0.35875 * points)
    if tone_mvpp < FLAT_MV:
        raise NoOutput(f"no tone at fout: {tone_mvpp:.3g} mVpp")

    kept = (SPUR_LOBE_BINS + SPUR_GUARD_BINS) * resolution
    own = np.abs(frequency) <= kept
    for harmonic in range(1, int(highest / fout) + 2, 2):
        own |= np.abs(frequency - harmonic * fout) <= kept
    searched = (frequency <= highest) & ~own
    if not searched.any():
        raise MeasurementError("no frequency left to search for spurs")
    spur = spectrum[searched].max()
    if spur == 0:
        return -math.inf, resolution
    return float(20 * np.log10(spur / fundamental)), resolution


def rising_crossings(time, differential, fin):
    """Rising zero crossings, linearly interpolated, with hysteresis against ripple at fin."""
    time, differential = _series(time, differential, "output")
    fin = _positive(fin, "fin")

    # local peak-to-peak, bins of one input period
    bins = np.floor((time - time[0]) * fin).astype(np.int64)
    high = np.full(bins[-1] + 1, -np.inf)
    low = np.full(bins[-1] + 1, np.inf)
    np.maximum.at(high, bins, differential)
    np.minimum.at(low, bins, differential)
    width = 2 * LOCAL_PERIODS + 1
    high = sliding_window_view(np.pad(high, LOCAL_PERIODS, constant_values=-np.inf), width).max(axis=1)
    low = sliding_window_view(np.pad(low, LOCAL_PERIODS, constant_values=np.inf), width).min(axis=1)
    spread = (high - low)[bins]

    # Where the output is locally flat, nothing may arm or fire.
    threshold = np.where(spread >= 1e-3 * FLAT_MV, HYSTERESIS * spread, np.inf)
    level = (differential > threshold).astype(np.int8) - (differential < -threshold).astype(np.int8)
    marked = np.flatnonzero(level)
    states = level[marked]
    fired = marked[1:][(states[:-1] < 0) & (states[1:] > 0)]

    # last sign change before each firing sample
    changes = np.flatnonzero((differential[:-1] <= 0) & (differential[1:] > 0))
    before = changes[np.searchsorted(changes, fired) - 1]
    below, above = differential[before], differential[before + 1]
    return time[before] + (time[before + 1] - time[before]) * (-below) / (above - below)


def ratio(time, differential, fin, cycles=16):
    """Mean output period over the last cycles periods, in input periods."""
    time, differential = _series(time, differential, "output")
    fin = _positive(fin, "fin")
    swing = 1e3 * np.ptp(differential)
    if swing < FLAT_MV:
        raise NoOutput(f"flat output: {swing:.3g} mVpp over the whole record")

    crossings = rising_crossings(time, differential, fin)
    if crossings.size < cycles + 1:
        raise NoOutput(f"{crossings.size} rising output crossings, {cycles + 1} needed")
    used = crossings[-(cycles + 1):]
    period = (used[-1] - used[0]) / cycles

    # Crossings long before the end belong to an output that has since stopped.
    if time[-1] - used[-1] > 2 * period:
        raise NoOutput(f"the output stops toggling at {used[-1]:.6g} s, {time[-1]:.6g} s is the end of the record")
    return period * fin


def envelope(time, differential, fout, start):
    """Peak-to-peak of each whole output period from start on, in V."""
    time, differential = _series(time, differential, "output")
    fout = _positive(fout, "fout")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.6g} s lies outside the record, {time[0]:.6g} s to {time[-1]:.6g} s")

    count = int(np.floor((time[-1] - start) * fout * (1 + 1e-9)))
    if count < 1:
        return np.empty(0)
    edges = np.searchsorted(time, start + np.arange(count + 1) / fout)
    if np.any(np.diff(edges) < MIN_SAMPLES_PER_PERIOD):
        raise MeasurementError(f"fewer than {MIN_SAMPLES_PER_PERIOD} samples in an output period: too coarse")

    head = differential[:edges[-1]]
    return np.maximum.reduceat(head, edges[:-1]) - np.minimum.reduceat(head, edges[:-1])


def cycles_to_90pct(time, differential, fout, turn_on):
    """Output cycles, a float interpolated between period midpoints, until the envelope stays at 90% of final."""
    swings = envelope(time, differential, fout, turn_on)
    if swings.size < MIN_STARTUP_PERIODS:
        raise MeasurementError(f"{swings.size} output periods after turn-on, {MIN_STARTUP_PERIODS} needed")
    settled = swings[-SETTLED_PERIODS:]
    final = settled.mean()
    if 1e3 * final < FLAT_MV:
        raise NoOutput(f"flat output: final swing {1e3 * final:.3g} mVpp")
    if np.any(np.abs(settled - final) > SETTLED_SPREAD * final):
        raise MeasurementError(f"the envelope has not settled: its last {SETTLED_PERIODS} periods span "
                               f"{1e3 * settled.min():.4g} to {1e3 * settled.max():.4g} mVpp")

    target = 0.9 * final
    below = np.flatnonzero(swings < target)
    if not below.size:
        # above target from the first period on; the envelope counts as zero at turn-on
        return float(0.5 * target / swings[0])
    # each period's swing sits at its midpoint
    last = below[-1]
    return float(last + 0.5 + (target - swings[last]) / (swings[last + 1] - swings[last]))


def check_log(text):
    """Fail a run whose ngspice log shows a fallback operating point or an aborted analysis."""
    if not text or not text.strip():
        raise MeasurementError("the ngspice log is empty")
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        lowered = line.lower()
        for failure in LOG_FAILURES:
            if failure in lowered:
                raise MeasurementError(f"ngspice log line {number}: {line.strip()}")

        # ngspice tries dynamic, then true gmin stepping, then source stepping; a later
        # homotopy that completes still gives a true DC solution
        if "gmin stepping failed" in lowered:
            rest = "\n".join(lines[number:]).lower()
            if "gmin stepping completed" not in rest:
                raise MeasurementError(f"ngspice log line {number}: {line.strip()}, and no later gmin stepping completed")


def run_ngspice(folder, deck, log):
    """ngspice in batch on folder/deck, its output in folder/log; the log's text, checked."""
    folder = Path(folder)
    with open(folder / log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with code {done.returncode}; see {folder / log}")
    check_log(text)
    return text
