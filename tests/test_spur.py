import numpy as np
import pytest

from espmiller import post
from espmiller.measure import MeasurementError, NoOutput, spur_dbc
from espmiller.waveform import read_table

FIN = 56e9
FOUT = 28e9
STEP = 0.25e-12
WINDOW = 3e-9


def square(time, amplitude=0.4):
    # a divider's output: odd harmonics at 1/3 and 1/5 of the fundamental
    phase = 2 * np.pi * FOUT * time
    return amplitude * (np.sin(phase) + np.sin(3 * phase) / 3 + np.sin(5 * phase) / 5)


def record(stop=5e-9, step=STEP):
    return np.arange(0.0, stop, step)


def test_tone_beside_fout_reads_its_level():
    time = record()
    tone = 0.4 * 10 ** (-26 / 20) * np.sin(2 * np.pi * (FOUT + 2.5e9) * time)
    spur, resolution = spur_dbc(time, square(time) + tone, FOUT, WINDOW)
    assert spur == pytest.approx(-26.0, abs=0.2)
    assert resolution == pytest.approx(1 / (84 / FOUT), rel=1e-6)


def test_swapped_outputs_read_the_same():
    time = record()
    tone = 0.4 * 10 ** (-26 / 20) * np.sin(2 * np.pi * (FOUT - 2.5e9) * time)
    assert spur_dbc(time, -(square(time) + tone), FOUT, WINDOW)[0] == pytest.approx(-26.0, abs=0.2)


def test_a_tone_twice_as_large_reads_six_db_more():
    time = record()
    small = 0.4 * 10 ** (-40 / 20) * np.sin(2 * np.pi * 3.1e9 * time)
    assert spur_dbc(time, square(time) + small, FOUT, WINDOW)[0] == pytest.approx(-40.0, abs=0.2)
    assert spur_dbc(time, square(time) + 2 * small, FOUT, WINDOW)[0] == pytest.approx(-40.0 + 6.02, abs=0.2)


def test_fin_counts_as_a_spur():
    time = record()
    feedthrough = 0.4 * 10 ** (-35 / 20) * np.cos(2 * np.pi * FIN * time)
    assert spur_dbc(time, square(time) + feedthrough, FOUT, WINDOW)[0] == pytest.approx(-35.0, abs=0.2)


def test_odd_harmonics_and_offset_are_no_spurs():
    time = record()
    spur = spur_dbc(time, square(time) + 0.01, FOUT, WINDOW)[0]
    assert spur < -80


def test_uneven_steps_leave_no_spur():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.05e-12, STEP, 30000))
    assert spur_dbc(time, square(time), FOUT, WINDOW)[0] < -60


def test_flat_output_is_no_output():
    time = record()
    with pytest.raises(NoOutput):
        spur_dbc(time, 1e-4 * np.sin(2 * np.pi * FOUT * time), FOUT, WINDOW)


def test_short_or_coarse_records_fail():
    with pytest.raises(MeasurementError, match="output periods"):
        spur_dbc(record(), square(record()), FOUT, 0.5e-9)
    with pytest.raises(MeasurementError, match="longer than the record"):
        spur_dbc(record(stop=2e-9), square(record(stop=2e-9)), FOUT, WINDOW)
    coarse = record(step=2e-12)
    with pytest.raises(MeasurementError, match="too coarse"):
        spur_dbc(coarse, square(coarse), FOUT, WINDOW)


def test_garbled_record_fails():
    time = record()
    values = square(time)
    values[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        spur_dbc(time, values, FOUT, WINDOW)
    with pytest.raises(MeasurementError):
        spur_dbc(time[::-1], square(time), FOUT, WINDOW)


def write_wave(path, time, columns):
    names = ["time", *columns]
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="%.9e", header=" ".join(names), comments="")


def test_long_figures_from_a_record(tmp_path):
    time = record()
    tone = 0.4 * 10 ** (-26 / 20) * np.sin(2 * np.pi * (FOUT + 2.5e9) * time)
    differential = square(time) + tone
    pins = 0.25 * np.sin(2 * np.pi * FIN * time)
    write_wave(tmp_path / "wave.txt", time, {"v(outp)": 1.3 + differential / 2, "v(outn)": 1.3 - differential / 2,
                                              "v(inp)": 3.2 + pins, "v(inn)": 3.2 - pins})
    figures = post.long_figures(read_table(tmp_path / "wave.txt"), FIN)
    assert figures["ratio"] == pytest.approx(2.0, abs=2e-3)
    assert figures["spur_dbc"] == pytest.approx(-26.0, abs=0.2)
    assert figures["vin_pin_mvpp"] == pytest.approx(1000.0, rel=1e-3)


def test_long_figures_need_the_pins(tmp_path):
    time = record()
    write_wave(tmp_path / "wave.txt", time, {"v(outp)": 1.3 + square(time) / 2, "v(outn)": 1.3 - square(time) / 2})
    with pytest.raises(MeasurementError, match="v\\(inp\\)"):
        post.long_figures(read_table(tmp_path / "wave.txt"), FIN)


def test_long_figures_need_a_long_record(tmp_path):
    time = record(stop=4e-9)
    pins = 0.25 * np.sin(2 * np.pi * FIN * time)
    write_wave(tmp_path / "wave.txt", time, {"v(outp)": 1.3 + square(time) / 2, "v(outn)": 1.3 - square(time) / 2,
                                              "v(inp)": 3.2 + pins, "v(inn)": 3.2 - pins})
    with pytest.raises(MeasurementError, match="start-up"):
        post.long_figures(read_table(tmp_path / "wave.txt"), FIN)
