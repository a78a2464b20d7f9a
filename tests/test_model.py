import math

import numpy as np
import pytest

from espmiller import model
from espmiller.measure import MeasurementError, NoOutput, ratio
from espmiller.search import RATIO_HIGH, RATIO_LOW

THERMAL_VOLTAGE = 0.025852   # kT/q at 27 C
RESISTANCE = 500.0
POLE = 28e9
FIN = 56e9
# a linear input pair: i_d = vin_pp / 100 ohm at f_in, far below the tanh's bend
LINEAR_PAIR = model.Conversion(current=1.0, scale=100.0)


def poles(resistance=RESISTANCE, frequencies=(POLE,), high_pass=None):
    frequency = np.geomspace(1e9, 400e9, 2000)
    values = resistance * np.ones(frequency.size, complex)
    for pole in frequencies:
        values /= 1 + 1j * frequency / pole
    if high_pass:
        values *= 1j * frequency / high_pass / (1 + 1j * frequency / high_pass)
    return model.Response(frequency, values)


def flat(value=1.0):
    frequency = np.geomspace(1e9, 400e9, 10)
    return model.Response(frequency, np.full(frequency.size, value, complex))


def ideal(resistance=RESISTANCE, thermal_voltage=THERMAL_VOLTAGE, conversion=LINEAR_PAIR, quad_response=None,
          frequencies=(POLE,), high_pass=None):
    loop = poles(resistance, frequencies, high_pass)
    return model.Divider(thermal_voltage, quad_response or flat(), conversion, loop, loop)


S1, S3 = 0.99614, -0.11524


def closed_form_theta(argument_deg=-45.0):
    """Input phase against v_q's fundamental in the closed-form case below, in degrees."""
    return math.degrees(math.atan((S1 + S3) / (S1 - S3) * math.tan(math.radians(-argument_deg))))


def closed_form_min_input_mvpp(resistance=RESISTANCE):
    """The ideal tanh quad with a one-pole loop, fundamental only, output at the quad's bases.

    150 mVpp out is a = 75 mV at the quad, x = a / (2 V_T) = 1.4506, where tanh(x cos p) has the
    Fourier coefficients S1 = 0.99614 and S3 = -0.11524 (quadrature of a smooth periodic integrand).
    With v_q = a cos p and the input at cos(2p + theta), both terms fall on f_out:
    I_o1 = (I_d1 / 2) (S1 e^(j theta) + S3 e^(-j theta)). The phase condition arg(Z I_o1) = 0, with
    arg Z = -45 degrees at the pole, gives tan theta = (S1 + S3) / (S1 - S3), theta = 38.4 degrees, and
    |S1 e^(j theta) + S3 e^(-j theta)| = 0.9764. Then a = |Z| (I_d1 / 2) 0.9764 with |Z| = R / sqrt(2),
    and the linear pair gives vin_pp = 100 ohm x I_d1."""
    theta = math.radians(closed_form_theta())
    magnitude = math.hypot((S1 + S3) * math.cos(theta), (S1 - S3) * math.sin(theta))
    current = 2 * 0.075 / (resistance / math.sqrt(2) * magnitude)
    return 100 * current * 1e3


def test_closed_form_minimum_input():
    expected = closed_form_min_input_mvpp()
    assert expected == pytest.approx(43.45, abs=0.05)
    # the fundamental alone: the one-pole loop run in time never divides (below), so it is not asked
    assert model.min_input_mvpp(ideal(), FIN, harmonics=(1,), from_seed=False) == pytest.approx(expected, rel=0.02)


def test_closed_form_onset():
    # |Z| I_d1 / (4 V_T) = 1
    expected = 100 * 4 * THERMAL_VOLTAGE / (RESISTANCE / math.sqrt(2)) * 1e3
    assert model.onset_mvpp(ideal(), FIN) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("divider", [
    ideal(resistance=RESISTANCE / 2),
    ideal(resistance=RESISTANCE * 2),
    ideal(thermal_voltage=THERMAL_VOLTAGE * 2),
    ideal(thermal_voltage=THERMAL_VOLTAGE / 2),
], ids=["half resistance", "double resistance", "double thermal voltage", "half thermal voltage"])
def test_closed_form_catches_a_factor_of_two(divider):
    found = model.min_input_mvpp(divider, FIN, harmonics=(1,), from_seed=False)
    assert found is None or abs(found / closed_form_min_input_mvpp() - 1) > 0.02


def test_phase_condition():
    # at the closed-form case's point; a swapped sign would put the input at -38.4 degrees
    state = model.balance(ideal(), FIN, closed_form_min_input_mvpp() / 1e3, harmonics=(1,))
    assert state is not None
    assert abs(state.quad[1]) == pytest.approx(0.075, rel=0.005)
    assert math.degrees(state.theta) == pytest.approx(closed_form_theta(), abs=0.3)
    assert abs(state.quad[1].imag) < 1e-9 and state.quad[1].real > 0


def test_phase_condition_with_the_quad_lagging():
    # A quad that lags by g = 20 degrees: with theta' = theta - 2 g the fundamental is
    # (I_d1 / 2) e^(j g) (S1 e^(j theta') + S3 e^(-j theta')), so theta' is the closed-form case's angle for
    # arg Z + g = -65 degrees.
    frequency = np.geomspace(1e9, 400e9, 10)
    lagging = model.Response(frequency, np.full(frequency.size, np.exp(-1j * np.radians(20.0))))
    state = model.balance(ideal(quad_response=lagging), FIN, 0.2, harmonics=(1,))
    x = abs(state.quad[1]) / (2 * THERMAL_VOLTAGE)
    phase = 2 * np.pi * (np.arange(4096) + 0.5) / 4096
    s1, s3 = (2 * np.mean(np.tanh(x * np.cos(phase)) * np.cos(k * phase)) for k in (1, 3))
    expected = math.degrees(math.atan((s1 + s3) / (s1 - s3) * math.tan(math.radians(65.0)))) - 40.0
    assert math.degrees(state.theta) == pytest.approx(expected, abs=0.3)


def test_one_pole_loop_does_not_divide():
    # A first-order loop driven by a product cannot change sign, so with its harmonics it never divides,
    # as the direct integration shows; only the fundamental alone balances.
    assert model.balance(ideal(), FIN, 0.1) is None
    assert direct_swing_mvpp(0.1, RESISTANCE, (POLE,), cycles=100) < 1.0



def direct_run(vin_pp, resistance, frequencies, high_pass=None, cycles=150, steps=160):
    """The same ideal loop integrated in time (RK4) from 1 mV on every state: a chain of real poles, after a
    high-pass where given. Over its last 20 cycles: whether it divides by the transistors' measure, and its
    swing."""
    fout = FIN / 2
    taus = [1 / (2 * math.pi * pole) for pole in frequencies]
    coupling = 1 / (2 * math.pi * high_pass) if high_pass else None
    dt = 1 / (fout * steps)
    drive = vin_pp / LINEAR_PAIR.scale

    def slope(t, state):
        current = LINEAR_PAIR.current * math.tanh(drive * math.cos(2 * math.pi * FIN * t)) * math.tanh(
            state[-1] / (2 * THERMAL_VOLTAGE))
        source = resistance * current
        derivatives = []
        if coupling:
            # high-pass output: source less its own low-passed copy
            derivatives.append((source - state[0]) / coupling)
            source -= state[0]
        chain = state[1:] if coupling else state
        for value, tau in zip(chain, taus):
            derivatives.append((source - value) / tau)
            source = value
        return np.array(derivatives)

    state = np.full(len(taus) + (1 if coupling else 0), 1e-3)
    if coupling:
        state[0] = 0.0
    t, record = 0.0, []
    for step in range(cycles * steps):
        k1 = slope(t, state)
        k2 = slope(t + dt / 2, state + dt / 2 * k1)
        k3 = slope(t + dt / 2, state + dt / 2 * k2)
        k4 = slope(t + dt, state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t += dt
        if step >= (cycles - 20) * steps:
            record.append(state[-1])
    record = np.array(record)
    try:
        found = ratio(np.arange(record.size) * dt, record, FIN, 16)
    except NoOutput:
        found = math.nan
    return RATIO_LOW <= found <= RATIO_HIGH, 1e3 * float(np.ptp(record))


def direct_swing_mvpp(vin_pp, resistance, frequencies, high_pass=None, cycles=150):
    return direct_run(vin_pp, resistance, frequencies, high_pass, cycles)[1]


# two poles behind a coupling high-pass, as the macro's loop has
TWO_POLES = (40e9, 40e9)
COUPLING = 2e9


def coupled():
    return ideal(resistance=2 * RESISTANCE, frequencies=TWO_POLES, high_pass=COUPLING)


@pytest.mark.parametrize("vin_pp", [0.05, 0.08, 0.15])
def test_against_direct_integration(vin_pp):
    divider = coupled()
    locked, swing_mvpp = direct_run(vin_pp, 2 * RESISTANCE, TWO_POLES, COUPLING)
    assert model.passes(divider, FIN, vin_pp) == locked
    if locked:
        assert model.balance(divider, FIN, vin_pp).swing_mvpp == pytest.approx(swing_mvpp, rel=0.03)


def test_a_balance_that_the_seed_does_not_reach():
    # Near the low edge a locked balance exists (370 mVpp), and the integration holds it when started
    # large, but from 1 mV it wanders between about 30 and 124 mVpp without locking.
    divider = coupled()
    state = model.balance(divider, FIN, 0.05)
    assert state is not None and state.divides and state.swing_mvpp > 300
    assert not direct_run(0.05, 2 * RESISTANCE, TWO_POLES, COUPLING)[0]
    assert not model.reaches(divider, state)
    assert not model.passes(divider, FIN, 0.05)


def test_vector_fit_recovers_a_known_response():
    frequency = np.geomspace(1e7, 300e9, 400)
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * 30e9 * np.exp(1j * np.radians(120))
    known = 1e14 * s / ((s + 2 * np.pi * 1e9) * (s - pole) * (s - pole.conjugate()))
    fitted = model.vector_fit(frequency, known, pairs=3)
    assert fitted.error < 1e-6
    between = np.geomspace(2e7, 200e9, 37)
    s = 2j * np.pi * between
    expected = 1e14 * s / ((s + 2 * np.pi * 1e9) * (s - pole) * (s - pole.conjugate()))
    assert np.max(np.abs(fitted(between) - expected)) < 1e-6 * np.max(np.abs(expected))
    assert np.all(fitted.poles.real < 0)


def test_a_response_that_does_not_fit_is_an_error():
    frequency = np.geomspace(1e9, 300e9, 200)
    noise = np.random.default_rng(7).normal(size=(2, frequency.size))
    divider = ideal()
    divider.quad_impedance = model.Response(frequency, 100 * (noise[0] + 1j * noise[1]))
    with pytest.raises(MeasurementError, match="fits to"):
        model.fit_loop(divider)


def test_below_onset_dies_out():
    assert model.balance(ideal(), FIN, 0.02) is None


def test_conversion_fit_recovers_its_parameters():
    truth = model.Conversion(current=3e-3, scale=0.25)
    points = [(vin, truth.fundamental(vin)) for vin in (0.04, 0.08, 0.16, 0.32)]
    fitted, error = model.fit_conversion(points)
    assert fitted.current == pytest.approx(3e-3, rel=0.01)
    assert fitted.scale == pytest.approx(0.25, rel=0.01)
    assert error < 1e-3


@pytest.mark.parametrize("points", [[(0.04, 1e-4)], [(0.04, 1e-4), (0.08, -2e-4)], []])
def test_conversion_fit_refuses_bad_points(points):
    with pytest.raises(MeasurementError):
        model.fit_conversion(points)


def test_integrator_on_a_flat_spectrum():
    frequency = np.geomspace(1e4, 1e11, 141)
    assert model.integrated(frequency, np.full(frequency.size, 4e-17)) == pytest.approx(4e-17 * (1e11 - 1e4))


@pytest.mark.parametrize("density", [np.full(5, -1e-17), np.array([1e-17, np.nan, 1e-17, 1e-17, 1e-17])])
def test_integrator_refuses_bad_densities(density):
    with pytest.raises(MeasurementError):
        model.integrated(np.geomspace(1e4, 1e11, 5), density)


def test_jitter_is_noise_over_slope():
    state = model.balance(ideal(resistance=2 * RESISTANCE, frequencies=TWO_POLES, high_pass=COUPLING), FIN, 0.1)
    estimate = model.jitter(state, 1e-6, 1e-6)
    assert estimate.seconds == pytest.approx(1e-3 / state.slope())
    assert 0 < estimate.balanced_weight < 1


def test_response_below_its_table_is_an_error():
    with pytest.raises(MeasurementError):
        poles()(1e8)


def test_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FIN"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["benches"]) == 1
    assert "model:" in capsys.readouterr().err
