import shutil
import subprocess

import numpy as np
import pytest

from espmiller import post
from espmiller.measure import MeasurementError
from espmiller.search import passes

FIN = 56e9
STEP = 0.1e-12
COMMON = 1.3
SUPPLY_A = -0.0195
REFERENCE_A = -200e-6


def write_wave(folder, outp, outn, inp=None, inn=None, supply=SUPPLY_A, reference=REFERENCE_A, names=None):
    time = np.arange(0.0, 1.7e-9, STEP)
    columns = {
        post.TIME: time,
        post.OUTP: outp(time),
        post.OUTN: outn(time),
        post.INP: (inp or (lambda t: 0.9 + 0.05 * np.sin(2 * np.pi * FIN * t)))(time),
        post.INN: (inn or (lambda t: 0.9 - 0.05 * np.sin(2 * np.pi * FIN * t)))(time),
        post.SUPPLY: supply + 0.001 * np.sin(2 * np.pi * FIN * time),
        post.REFERENCE: np.full_like(time, reference),
    }
    names = names or list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / post.WAVE_FILE, table, fmt="%.10e", header=" ".join(names), comments="")


def divided_half(sign):
    # outp and outn each carry half of a 400 mVpp differential plus 56 GHz feedthrough of equal sign
    return lambda t: COMMON + sign * 0.1 * np.sin(2 * np.pi * FIN / 2 * t) + 0.02 * np.cos(2 * np.pi * FIN * t)


def run(folder, monkeypatch, capsys, bench, fin="56g"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_FIN", fin)
    code = post.main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


@pytest.fixture
def folder(tmp_path, cases):
    shutil.copy(cases / "log_clean.log", tmp_path / post.LOG_FILE)
    return tmp_path


def test_divide_figures(folder, monkeypatch, capsys):
    write_wave(folder, divided_half(+1), divided_half(-1))
    code, figures, _ = run(folder, monkeypatch, capsys, "divide")
    assert code == 0
    assert list(figures) == ["ratio", "swing_mvpp", "icc_ma", "vin_pin_mvpp", "duty_cycle_pct", "feedthrough_dbc"]
    assert figures["ratio"] == pytest.approx(2.0, rel=1e-3)
    assert figures["swing_mvpp"] == pytest.approx(400.0, rel=1e-2)
    assert figures["icc_ma"] == pytest.approx(19.7, rel=1e-3)
    assert figures["vin_pin_mvpp"] == pytest.approx(200.0, rel=1e-3)
    # the 56 GHz ripple is common to both outputs
    assert figures["duty_cycle_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["feedthrough_dbc"] < -100


def test_divide_differential_feedthrough(folder, monkeypatch, capsys):
    # 20 mVpp at fin against 400 mVpp at fin / 2, zero where the output crosses
    def half(sign):
        return lambda t: COMMON + sign * (0.1 * np.sin(2 * np.pi * FIN / 2 * t) + 0.005 * np.sin(2 * np.pi * FIN * t))

    write_wave(folder, half(+1), half(-1))
    code, figures, _ = run(folder, monkeypatch, capsys, "divide")
    assert code == 0
    assert figures["feedthrough_dbc"] == pytest.approx(-26.02, abs=0.02)
    assert figures["duty_cycle_pct"] == pytest.approx(50.0, abs=0.01)


def test_divide_swapped_outputs(folder, monkeypatch, capsys):
    write_wave(folder, divided_half(+1), divided_half(-1))
    _, straight, _ = run(folder, monkeypatch, capsys, "divide")
    write_wave(folder, divided_half(-1), divided_half(+1))
    code, swapped, _ = run(folder, monkeypatch, capsys, "divide")
    assert code == 0
    assert swapped == pytest.approx(straight, rel=1e-3)
    assert passes(swapped["ratio"], swapped["swing_mvpp"]) and passes(straight["ratio"], straight["swing_mvpp"])


def test_divide_feedthrough_fails_search(folder, monkeypatch, capsys):
    write_wave(folder, lambda t: COMMON + 0.1 * np.sin(2 * np.pi * FIN * t), lambda t: COMMON - 0.1 * np.sin(2 * np.pi * FIN * t))
    code, figures, _ = run(folder, monkeypatch, capsys, "divide")
    assert code == 0
    assert figures["ratio"] == pytest.approx(1.0, rel=1e-3)
    assert not passes(figures["ratio"], figures["swing_mvpp"])


def test_divide_missing_output_column(folder, monkeypatch, capsys):
    names = [post.TIME, post.OUTP, post.INP, post.INN, post.SUPPLY, post.REFERENCE]
    write_wave(folder, divided_half(+1), divided_half(-1), names=names)
    code, figures, error = run(folder, monkeypatch, capsys, "divide")
    assert code == 1 and not figures
    assert "v(outn)" in error


def test_divide_flat_output(folder, monkeypatch, capsys):
    # A divider that does not divide is a measured failure: nan fails the row; currents still count.
    write_wave(folder, lambda t: np.full_like(t, COMMON), lambda t: np.full_like(t, COMMON))
    code, figures, _ = run(folder, monkeypatch, capsys, "divide")
    assert code == 0
    assert np.isnan(figures["ratio"]) and np.isnan(figures["swing_mvpp"])
    assert np.isnan(figures["duty_cycle_pct"]) and np.isnan(figures["feedthrough_dbc"])
    assert figures["icc_ma"] == pytest.approx(19.7, rel=1e-3)
    assert not passes(figures["ratio"], figures["swing_mvpp"])


def test_startup_flat_output(folder, monkeypatch, capsys):
    write_wave(folder, lambda t: np.full_like(t, COMMON), lambda t: np.full_like(t, COMMON))
    code, figures, _ = run(folder, monkeypatch, capsys, "startup")
    assert code == 0 and np.isnan(figures["cycles_to_90pct"])


def test_divide_garbled_table(folder, cases, monkeypatch, capsys):
    shutil.copy(cases / "table_truncated.txt", folder / post.WAVE_FILE)
    code, figures, _ = run(folder, monkeypatch, capsys, "divide")
    assert code == 1 and not figures


def test_divide_missing_table(folder, monkeypatch, capsys):
    code, figures, error = run(folder, monkeypatch, capsys, "divide")
    assert code == 1 and not figures
    assert "wave.txt" in error


def test_divide_transient_op_log(folder, cases, monkeypatch, capsys):
    write_wave(folder, divided_half(+1), divided_half(-1))
    shutil.copy(cases / "log_transient_op.log", folder / post.LOG_FILE)
    code, figures, _ = run(folder, monkeypatch, capsys, "divide")
    assert code == 1 and not figures


def test_divide_supply_of_wrong_sign(folder, monkeypatch, capsys):
    write_wave(folder, divided_half(+1), divided_half(-1), supply=-SUPPLY_A)
    code, figures, error = run(folder, monkeypatch, capsys, "divide")
    assert code == 1 and not figures
    assert post.SUPPLY in error


def test_divide_without_fin(folder, monkeypatch, capsys):
    write_wave(folder, divided_half(+1), divided_half(-1))
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["divide"]) == 1
    assert "SIGNOFF_FIN" in capsys.readouterr().err


def test_divide_at_the_wrong_fin_reads_wrong(folder, monkeypatch, capsys):
    write_wave(folder, divided_half(+1), divided_half(-1))
    code, figures, _ = run(folder, monkeypatch, capsys, "divide", fin="28g")
    assert code == 0
    assert figures["ratio"] == pytest.approx(1.0, rel=1e-3)


def test_startup(folder, monkeypatch, capsys):
    fout = FIN / 2

    def half(sign):
        def wave(time):
            cycles = (time - post.TURN_ON) * fout
            envelope = 0.1 / (1.0 + np.exp(-(cycles - (18.0 - 3.0 * np.log(9.0))) / 3.0))
            return COMMON + sign * envelope * np.sin(2 * np.pi * cycles)
        return wave

    write_wave(folder, half(+1), half(-1))
    code, figures, _ = run(folder, monkeypatch, capsys, "startup")
    assert code == 0
    assert list(figures) == ["cycles_to_90pct"]
    assert figures["cycles_to_90pct"] == pytest.approx(18.0, abs=0.3)


def test_unknown_bench(capsys):
    assert post.main(["stress"]) == 1


@pytest.mark.parametrize("text, value", [
    ("56g", 56e9), ("52G", 52e9), ("5.6e10", 56e9), ("56e9", 56e9), ("44g", 44e9), ("75GHz", 75e9),
    ("28meg", 28e6), ("1.5m", 1.5e-3), ("2k", 2e3), ("3u", 3e-6), ("4n", 4e-9), ("5p", 5e-12), ("6f", 6e-15),
    ("1t", 1e12), ("56000000000", 56e9),
])
def test_spice_numbers(text, value):
    assert post.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "g56", "56 g", "fast", "56gg", "1e"])
def test_bad_spice_numbers(text):
    with pytest.raises(MeasurementError):
        post.spice_number(text)


def test_input_frequency(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", "56g")
    assert post.input_frequency() == 56e9
    monkeypatch.setenv("SIGNOFF_FIN", "0")
    with pytest.raises(MeasurementError):
        post.input_frequency()


def test_divide_on_a_table_written_by_ngspice(tmp_path, cases, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(cases / "divide_deck.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "divide_deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    (tmp_path / post.LOG_FILE).write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr

    code, figures, error = run(tmp_path, monkeypatch, capsys, "divide")
    assert code == 0, error
    assert figures["ratio"] == pytest.approx(2.0, rel=1e-4)
    assert figures["swing_mvpp"] == pytest.approx(400.0, rel=1e-3)
    # 3.3 V over 165 ohm plus 1 V over 5 kohm
    assert figures["icc_ma"] == pytest.approx(20.2, rel=1e-4)
    assert figures["vin_pin_mvpp"] == pytest.approx(200.0, rel=1e-3)
    assert figures["duty_cycle_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["feedthrough_dbc"] < -60


def test_log_only(folder, cases, monkeypatch, capsys):
    code, figures, _ = run(folder, monkeypatch, capsys, "log")
    assert code == 0 and not figures
    shutil.copy(cases / "log_transient_op.log", folder / post.LOG_FILE)
    code, figures, error = run(folder, monkeypatch, capsys, "log")
    assert code == 1 and "stepping failed" in error.lower()
