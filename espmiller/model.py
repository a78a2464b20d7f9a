"""Describing-function model of the regenerative divider: locking range, output swing and additive jitter.

The quad multiplies the input pair's current by its own switching function,

    i_o(t) = i_d(t) s(t),   i_d(t) = I_c tanh(x cos(2 w t + theta)),   s(t) = tanh(v_e(t) / (2 V_T)),

where v_e is the quad's base drive v_q seen through its own transconductance against frequency,
V_e,k = G_q(k f_out) V_q,k, normalised to the tanh's slope at its centre,
and the loop returns each odd harmonic k of the output to the quad's bases and to the output,

    V_q,k = Z_q(k f_out) I_o,k,   V_out,k = Z_out(k f_out) I_o,k,

where Z_q and Z_out are small-signal, except that the fundamental's are taken at its own amplitude |I_o,1|
(a describing function of the TIA and the followers).
With v_q's fundamental as the time origin this sets the input's phase: theta = arg G_q(f_out) - arg Z_q(f_out)
when the harmonics are small. The sum term f_in + f_out is the k = 3 term of the same balance.

A balance can exist that the loop never reaches from its seed. The same loop is therefore also run in time,

    v_e(t) = h(t) * i_o(t),   H(s) = Z_q(s) G_q(s) = sum_i r_i / (s - p_i) + d,

with H fitted to poles and residues (vector fitting) over its table, started from a 1 mV kick, and a balance
counts only where that run comes to it. The fundamental there sees Z_q at its amplitude through a correction
updated once a period, so the run decides whether the balance is reached, and the balance gives the figures."""

import math
from dataclasses import dataclass

import numpy as np

from espmiller.measure import MeasurementError
from espmiller.search import MIN_SWING_MVPP

HARMONICS = (1, 3, 5, 7)
POINTS = 512           # samples of one output period
ITERATIONS = 3000
DAMPING = 0.5
TOLERANCE = 1e-7       # V, on every harmonic of v_q
DECAYED = 1e-6         # V of v_q's fundamental: the loop has died out
# v_q's fundamental at the start, as the transistor runs start from a 1 mV seed: a state that the loop cannot
# grow into from there does not count
START_V = 1e-3
LOW_MVPP = 5.0
TOPS_MVPP = (200.0, 400.0)   # as the transistor search: 200 mVpp, or 400 where 200 fails
RESOLUTION_MVPP = 0.1

# the loop run in time
FIT_PAIRS = range(2, 13)     # complex pole pairs tried, fewest first
FIT_ITERATIONS = 20
FIT_ERROR = 0.01             # largest misfit over the response's peak
STEPS = 256                  # per output period
RUN_CYCLES = 150             # output periods from the kick
# The run applies Z_q at amplitude a period late and holds the current over each step; where it locks its
# fundamental settles within 4 % of the balance's.
REACH = 0.1


def tanh_fundamental(x):
    """Fundamental of tanh(x cos p), so that tanh(x cos p) = D(x) cos p + higher harmonics."""
    phase = 2 * np.pi * (np.arange(POINTS) + 0.5) / POINTS
    return float(2 * np.mean(np.tanh(x * np.cos(phase)) * np.cos(phase)))


@dataclass
class Conversion:
    """The input pair's current at f_in: i_d = current tanh((vin_pp / scale) cos p)."""
    current: float  # A
    scale: float    # V of vin_pp

    def fundamental(self, vin_pp):
        return self.current * tanh_fundamental(vin_pp / self.scale)


def fit_conversion(points):
    """Conversion through measured (vin_pp, fundamental) points, least squares relative to each point."""
    points = [(float(vin), float(current)) for vin, current in points]
    if len(points) < 2:
        raise MeasurementError(f"{len(points)} conversion points, at least 2 needed")
    if any(vin <= 0 or current <= 0 for vin, current in points):
        raise MeasurementError(f"conversion points must be positive: {points}")
    vin = np.array([point[0] for point in points])
    current = np.array([point[1] for point in points])
    best = None
    for scale in np.geomspace(vin.min() / 20, vin.max() * 20, 4000):
        shape = np.array([tanh_fundamental(value / scale) for value in vin]) / current
        fitted = np.sum(shape) / np.sum(shape ** 2)
        error = float(np.sqrt(np.mean((fitted * shape - 1) ** 2)))
        if best is None or error < best[0]:
            best = (error, scale, fitted)
    error, scale, fitted = best
    if scale in (vin.min() / 20, vin.max() * 20):
        raise MeasurementError("the conversion's scale lies at the end of its scan")
    return Conversion(float(fitted), float(scale)), error


class Response:
    """A complex response tabulated against frequency, interpolated on a log scale; zero above its table."""

    def __init__(self, frequency, values):
        frequency = np.asarray(frequency, float)
        values = np.asarray(values, complex)
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise MeasurementError("a response needs rising positive frequencies")
        self.frequency, self.values = frequency, values

    def __call__(self, frequency):
        if frequency < self.frequency[0]:
            raise MeasurementError(f"{frequency:.4g} Hz lies below the response's table")
        if frequency > self.frequency[-1]:
            return 0j
        where = np.log(frequency)
        grid = np.log(self.frequency)
        return complex(np.interp(where, grid, self.values.real), np.interp(where, grid, self.values.imag))


class Return:
    """Z_q and Z_out at f_out against the amplitude of the quad's output current, from the small-signal value at
    zero to the largest measured, held beyond it."""

    def __init__(self, small_signal_quad, small_signal_output, points):
        points = sorted(points, key=lambda point: point[0])
        if not points or points[0][0] <= 0:
            raise MeasurementError("a return needs positive current amplitudes")
        self.amplitude = np.array([0.0] + [point[0] for point in points])
        self.quad = np.array([small_signal_quad] + [point[1] for point in points], complex)
        self.output = np.array([small_signal_output] + [point[2] for point in points], complex)

    def __call__(self, amplitude):
        def at(values):
            return complex(np.interp(amplitude, self.amplitude, values.real),
                           np.interp(amplitude, self.amplitude, values.imag))
        return at(self.quad), at(self.output)


@dataclass
class Rational:
    """H(s) = sum_i residues_i / (s - poles_i) + direct, poles in conjugate pairs, s in rad/s."""
    poles: np.ndarray
    residues: np.ndarray
    direct: float
    error: float       # largest misfit over the peak of the fitted table

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        return (self.residues / (s[..., None] - self.poles)).sum(-1) + self.direct


def _pole_blocks(poles):
    """Each real pole, and each pair as its upper member, with the count of its real unknowns."""
    blocks, index = [], 0
    while index < len(poles):
        pole = poles[index]
        blocks.append((pole, 1 if pole.imag == 0 else 2))
        index += 1 if pole.imag == 0 else 2
    return blocks


def _basis(s, poles):
    """Partial fractions with real coefficients: 1/(s-a) for a real pole, and for a pair
    1/(s-a) + 1/(s-a*) and j/(s-a) - j/(s-a*)."""
    columns = []
    for pole, size in _pole_blocks(poles):
        if size == 1:
            columns.append(1 / (s - pole))
        else:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()), 1j / (s - pole) - 1j / (s - pole.conjugate())]
    return np.array(columns).T


def _paired(roots):
    """Stable roots, each pair as (a, a*) with a's imaginary part positive."""
    roots = np.where(roots.real > 0, -roots.conjugate(), roots)
    paired = []
    for root in np.sort_complex(roots):
        if abs(root.imag) <= 1e-9 * abs(root):
            paired.append(complex(root.real, 0))
        elif root.imag > 0:
            paired += [root, root.conjugate()]
    return np.array(paired)


def _least_squares(matrix, target):
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    return solution


def vector_fit(frequency, values, pairs, iterations=FIT_ITERATIONS):
    """Poles and residues of a tabulated response, relocating the poles as the zeros of a weighting function
    (Gustavsen and Semlyen's vector fitting), each point weighted by its own magnitude."""
    unit = 2 * np.pi * 1e9     # s in rad/ns keeps the least squares well scaled
    s = 2j * np.pi * np.asarray(frequency, float) / unit
    values = np.asarray(values, complex)
    weight = 1 / np.maximum(np.abs(values), 1e-3 * np.abs(values).max())
    poles = _paired(np.array([complex(-beta / 100, beta) for beta in np.geomspace(abs(s[0]), abs(s[-1]), pairs)]))
    for _ in range(iterations):
        basis = _basis(s, poles)
        count = basis.shape[1]
        matrix = np.hstack([basis, np.ones((s.size, 1)), -values[:, None] * basis]) * weight[:, None]
        weighting = _least_squares(matrix, values * weight)[count + 1:]
        state, gain = np.zeros((count, count)), np.zeros(count)
        row = 0
        for pole, size in _pole_blocks(poles):
            if size == 1:
                state[row, row], gain[row] = pole.real, 1
            else:
                state[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
                gain[row:row + 2] = [2, 0]
            row += size
        poles = _paired(np.linalg.eigvals(state - np.outer(gain, weighting)))
    solution = _least_squares(np.hstack([_basis(s, poles), np.ones((s.size, 1))]) * weight[:, None], values * weight)
    residues, row = [], 0
    for pole, size in _pole_blocks(poles):
        if size == 1:
            residues.append(complex(solution[row]))
        else:
            residue = complex(solution[row], solution[row + 1])
            residues += [residue, residue.conjugate()]
        row += size
    fitted = Rational(poles * unit, np.array(residues) * unit, float(solution[-1]), 0.0)
    fitted.error = float(np.max(np.abs(fitted(frequency) - values)) / np.abs(values).max())
    return fitted


def fit_loop(divider):
    """H = Z_q G_q over Z_q's table, with the fewest pole pairs that fit it."""
    frequency = divider.quad_impedance.frequency
    values = divider.quad_impedance.values * np.array([divider.quad_response(f) for f in frequency])
    best = None
    for pairs in FIT_PAIRS:
        fitted = vector_fit(frequency, values, pairs)
        if best is None or fitted.error < best.error:
            best = fitted
        if fitted.error <= FIT_ERROR:
            return fitted
    raise MeasurementError(f"the loop's response fits to {100 * best.error:.2g} % at best, "
                           f"{100 * FIT_ERROR:g} % needed")


@dataclass
class Divider:
    quad_thermal_voltage: float  # V
    quad_response: Response      # the quad's transconductance over its tanh's centre slope
    conversion: Conversion
    quad_impedance: Response     # V per A
    output_impedance: Response   # V per A
    returns: dict = None         # f_out: Return, where measured
    loop: Rational = None        # fitted H = Z_q G_q, made when first needed


@dataclass
class State:
    """One balance: v_q's and the output's harmonics, the input's phase, and the waveforms over one period."""
    fin: float
    vin_pp: float
    quad: dict
    output: dict
    theta: float
    quad_wave: np.ndarray
    output_wave: np.ndarray
    switching: np.ndarray

    @property
    def swing_mvpp(self):
        return 1e3 * float(self.output_wave.max() - self.output_wave.min())

    @property
    def crossings(self):
        """Sign changes of the output over one period; a divided output has two."""
        signs = np.sign(self.output_wave - self.output_wave.mean())
        return int(np.count_nonzero(signs != np.roll(signs, 1)))

    @property
    def divides(self):
        return self.crossings == 2

    def slope(self):
        """Mean |dv/dt| of the output at its crossings, in V/s."""
        fout = self.fin / 2
        time = np.arange(POINTS) / (POINTS * fout)
        derivative = sum((2j * np.pi * k * fout * value * np.exp(2j * np.pi * k * fout * time)).real
                         for k, value in self.output.items())
        signs = np.sign(self.output_wave - self.output_wave.mean())
        crossing = signs != np.roll(signs, 1)
        return float(np.mean(np.abs(derivative[crossing])))


def waveform(harmonics, points=POINTS):
    phase = 2 * np.pi * np.arange(points) / points
    return sum((value * np.exp(1j * k * phase)).real for k, value in harmonics.items())


def balance(divider, fin, vin_pp, start=START_V, harmonics=HARMONICS):
    """The loop's steady state at fin and vin_pp, or None where it dies out or does not settle."""
    fout = fin / 2
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    quad_z = {k: divider.quad_impedance(k * fout) for k in harmonics}
    quad_g = {k: divider.quad_response(k * fout) for k in harmonics}
    output_z = {k: divider.output_impedance(k * fout) for k in harmonics}
    returned = (divider.returns or {}).get(fout)
    drive = vin_pp / divider.conversion.scale
    # the input's phase is the reference while iterating; v_q's settles where the loop returns it to itself
    pair = divider.conversion.current * np.tanh(drive * np.cos(2 * phase))
    quad = {k: (start if k == 1 else 0j) for k in harmonics}
    for _ in range(ITERATIONS):
        drive_quad = {k: quad_g[k] * value for k, value in quad.items()}
        switching = np.tanh(waveform(drive_quad) / (2 * divider.quad_thermal_voltage))
        current = pair * switching
        currents = {k: 2 * np.mean(current * np.exp(-1j * k * phase)) for k in harmonics}
        if returned is not None:
            quad_z[1], output_z[1] = returned(abs(currents[1]))
        new = {k: quad_z[k] * currents[k] for k in harmonics}
        if abs(new[1]) < DECAYED:
            return None
        step = max(abs(new[k] - quad[k]) for k in harmonics)
        quad = {k: DAMPING * new[k] + (1 - DAMPING) * quad[k] for k in harmonics}
        if step < TOLERANCE:
            # phase condition: with v_q's fundamental as the time origin, the input sits at theta
            turn = np.angle(quad[1])
            quad = {k: value * np.exp(-1j * k * turn) for k, value in quad.items()}
            output = {k: output_z[k] * currents[k] * np.exp(-1j * k * turn) for k in harmonics}
            theta = float((-2 * turn + np.pi) % (2 * np.pi) - np.pi)
            switching = np.roll(switching, -int(round(turn / (2 * np.pi) * POINTS)))
            return State(fin, vin_pp, quad, output, theta, waveform(quad), waveform(output), switching)
    return None


def run_in_time(divider, fin, vin_pp, start=START_V, cycles=RUN_CYCLES, steps=STEPS):
    """v_e over each output period (cycles x steps) of the loop run in time from a kick that peaks at start.

    Each pole's state is held exactly over a step with the quad's current held (zero-order hold). Where the
    large-signal return was measured, the fundamental of the quad's current over the last period is fed back
    once more times Z_q(|I_o,1|) / Z_q - 1, so that in steady state the fundamental sees Z_q at its own
    amplitude, as in the balance."""
    if divider.loop is None:
        divider.loop = fit_loop(divider)
    poles, residues, direct = divider.loop.poles, divider.loop.residues, divider.loop.direct
    fout = fin / 2
    returned = (divider.returns or {}).get(fout)
    small_signal = divider.quad_impedance(fout)
    dt = 1 / (fout * steps)
    decay = np.exp(poles * dt)
    gain = (decay - 1) / poles
    time = np.arange(cycles * steps) * dt
    pair = divider.conversion.current * np.tanh(vin_pp / divider.conversion.scale * np.cos(2 * np.pi * fin * time))
    turn = np.exp(2j * np.pi * np.arange(steps) / steps)
    # the kick: every pole's state at one charge, scaled so that the response peaks at start
    state = np.ones(poles.size, complex)
    peak = max(abs(float(np.real(residues @ (state * decay ** step)))) for step in range(4 * steps))
    state *= start / peak
    drive = np.empty(time.size)
    current, fundamental, correction = 0.0, 0j, 0j
    for step in range(time.size):
        phase = step % steps
        if phase == 0 and returned is not None:
            correction = (returned(abs(fundamental))[0] / small_signal - 1) * fundamental
            fundamental = 0j
        # the direct term sees the previous step's current, which avoids solving the tanh in each step
        drive[step] = float(np.real(residues @ state)) + direct * current
        current = pair[step] * math.tanh(drive[step] / (2 * divider.quad_thermal_voltage))
        fundamental += 2 * current / (steps * turn[phase])
        state = decay * state + gain * (current + float(np.real(correction * turn[phase])))
    return drive.reshape(cycles, steps)


def reaches(divider, state, start=START_V):
    """Whether the loop run in time from its kick comes to the balance: in some output period its fundamental
    at the quad is within REACH of the balance's. Whether it then stays is not asked: at large input the run
    drifts where the transistors hold lock."""
    periods = run_in_time(divider, state.fin, state.vin_pp, start)
    turn = np.exp(-2j * np.pi * np.arange(periods.shape[1]) / periods.shape[1])
    found = np.abs(2 * np.mean(periods * turn, axis=1))
    balanced = abs(divider.quad_response(state.fin / 2) * state.quad[1])
    return bool(np.any(np.abs(found / balanced - 1) <= REACH))


def small_signal_gain(divider, fin, vin_pp):
    """The loop's gain for a small output: |Z_q(f_out) G_q(f_out)| I_d1 / (4 V_T)."""
    fout = fin / 2
    return (abs(divider.quad_impedance(fout) * divider.quad_response(fout)) * divider.conversion.fundamental(vin_pp)
            / (4 * divider.quad_thermal_voltage))


def passes(divider, fin, vin_pp, harmonics=HARMONICS, from_seed=True):
    """The transistor search's criterion: divided, with enough swing for the next stage, in a state that the
    loop reaches from its seed. A balance cut to fewer harmonics can't be judged by the run in time, which
    carries them all, so from_seed=False leaves that out."""
    state = balance(divider, fin, vin_pp, harmonics=harmonics)
    return (state is not None and state.divides and state.swing_mvpp >= MIN_SWING_MVPP
            and (not from_seed or reaches(divider, state)))


def bisect(step, low, tops):
    if step(low):
        raise MeasurementError(f"the model passes at {low:g} mVpp: it regenerates without input")
    for high in tops:
        if step(high):
            break
        low = high
    else:
        return None
    while high - low > RESOLUTION_MVPP:
        middle = 0.5 * (low + high)
        if step(middle):
            high = middle
        else:
            low = middle
    return high


def min_input_mvpp(divider, fin, low=LOW_MVPP, tops=TOPS_MVPP, harmonics=HARMONICS, from_seed=True):
    """Smallest vin_pp that passes, by bisection; None where every top fails."""
    return bisect(lambda vin_mvpp: passes(divider, fin, vin_mvpp / 1e3, harmonics, from_seed), low, tops)


def onset_mvpp(divider, fin, low=LOW_MVPP, tops=TOPS_MVPP):
    """Small-signal threshold, where small_signal_gain reaches one."""
    return bisect(lambda vin_mvpp: small_signal_gain(divider, fin, vin_mvpp / 1e3) >= 1, low, tops)


def integrated(frequency, density):
    """Integral of a density over its frequencies, trapezoidal, in the density's unit times Hz."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a noise spectrum needs rising frequencies")
    if np.any(density < 0) or not np.isfinite(density).all():
        raise MeasurementError("a noise density must be finite and not negative")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


@dataclass
class Jitter:
    balanced_v: float   # rms output noise, quad balanced
    switched_v: float   # rms output noise, quad held switched, both ways averaged
    balanced_weight: float
    slope: float        # V/s
    seconds: float


def jitter(state, balanced_variance, switched_variance):
    """Output noise weighted over the LO cycle by the quad's state, over the output's slope at its crossings.

    The balanced weight is the mean of 1 - s^2 over the cycle, where the quad passes small signals."""
    weight = float(np.mean(1 - state.switching ** 2))
    variance = weight * balanced_variance + (1 - weight) * switched_variance
    slope = state.slope()
    if slope <= 0:
        raise MeasurementError("the output has no slope at its crossings")
    return Jitter(math.sqrt(balanced_variance), math.sqrt(switched_variance), weight, slope,
                  math.sqrt(variance) / slope)


VIN_SWING_MVPP = 200.0   # the swing row's input, as in the transistor rows
NOISE_BAND = "10 kHz to 100 GHz"


def divider(blocks):
    """The model's parameters from the block benches at one corner."""
    quad = blocks.quad
    frequency, transconductance = blocks.quad_transconductance
    centre = quad.current / (2 * quad.thermal_voltage)
    conversion, _ = fit_conversion(blocks.conversion)
    quad_impedance = Response(blocks.frequency, blocks.quad_impedance)
    output_impedance = Response(blocks.frequency, blocks.output_impedance)
    fout = blocks.fin / 2
    returns = {fout: Return(quad_impedance(fout), output_impedance(fout), blocks.returns)}
    model = Divider(quad.thermal_voltage, Response(frequency, np.asarray(transconductance) / centre), conversion,
                    quad_impedance, output_impedance, returns)
    model.loop = fit_loop(model)
    return model


def at(frequency, values, where):
    return complex(Response(frequency, values)(where))


def figures(blocks):
    """Every figure of the model at the blocks' corner and input frequency, by name."""
    model = divider(blocks)
    fin, fout = blocks.fin, blocks.fin / 2
    _, conversion_error = fit_conversion(blocks.conversion)
    values = {}

    minimum = min_input_mvpp(model, fin)
    if minimum is None:
        raise MeasurementError(f"no passing top: the model does not divide {fin / 1e9:g} GHz at "
                               + " or ".join(f"{top:g}" for top in TOPS_MVPP) + " mVpp")
    values["min_input_mvpp"] = minimum
    onset = onset_mvpp(model, fin)
    values["onset_mvpp"] = math.nan if onset is None else onset

    # A model that does not divide at the swing rows' input fails them by nan, as the transistors' do.
    state = balance(model, fin, VIN_SWING_MVPP / 1e3)
    if state is None or not state.divides or not reaches(model, state):
        print(f"# no division at {VIN_SWING_MVPP:g} mVpp, so no swing and no jitter")
        values.update(dict.fromkeys(("swing_mvpp", "theta_deg", "jitter_fs", "noise_balanced_mv", "noise_switched_mv",
                                     "balanced_weight", "slope_mv_per_ps"), math.nan))
    else:
        values["swing_mvpp"] = state.swing_mvpp
        values["theta_deg"] = math.degrees(state.theta)
        balanced = integrated(*blocks.noise["balanced"])
        switched = 0.5 * (integrated(*blocks.noise["held_plus"]) + integrated(*blocks.noise["held_minus"]))
        estimate = jitter(state, balanced, switched)
        values["jitter_fs"] = estimate.seconds * 1e15
        values["noise_balanced_mv"] = estimate.balanced_v * 1e3
        values["noise_switched_mv"] = estimate.switched_v * 1e3
        values["balanced_weight"] = estimate.balanced_weight
        values["slope_mv_per_ps"] = estimate.slope * 1e-9

    values["quad_current_ma"] = blocks.quad.current * 1e3
    values["quad_thermal_voltage_mv"] = blocks.quad.thermal_voltage * 1e3
    values["quad_transconductance_fout_ms"] = abs(at(*blocks.quad_transconductance, fout)) * 1e3
    values["pair_current_ma"] = blocks.pair.current * 1e3
    values["pair_thermal_voltage_mv"] = blocks.pair.thermal_voltage * 1e3
    values["pair_transconductance_fin_ms"] = abs(at(*blocks.pair_transconductance, fin)) * 1e3
    values["conversion_current_ma"] = model.conversion.current * 1e3
    values["conversion_scale_mv"] = model.conversion.scale * 1e3
    values["conversion_fit_error_pct"] = conversion_error * 100
    values["loop_impedance_ohm"] = abs(model.quad_impedance(fout))
    values["loop_phase_deg"] = math.degrees(np.angle(model.quad_impedance(fout)))
    values["loop_fit_poles"] = model.loop.poles.size
    values["loop_fit_error_pct"] = model.loop.error * 100
    values["output_impedance_ohm"] = abs(model.output_impedance(fout))
    values["buffer_gain"] = float(np.interp(np.log(fout), np.log(blocks.frequency), blocks.buffer_gain))
    return values


def main(argv=None):
    import sys

    from espmiller.blocks import measure
    from espmiller.post import bench_files, input_frequency, print_figures

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m espmiller.model BENCHES", file=sys.stderr)
        return 1
    print("# every figure below is the model's: a describing-function balance on block benches of the schematic"
          " cells with wire loads from the extraction")
    print(f"# jitter_fs is an estimate from .noise ({NOISE_BAND}), since ngspice has no periodic noise analysis")
    try:
        folder, header, netlist = bench_files()
        blocks = measure(folder, argv[0], header, netlist, input_frequency())
        values = figures(blocks)
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
