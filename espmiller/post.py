"""Figures of the divide and startup decks from their wrdata table."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from espmiller.measure import (MeasurementError, NoOutput, average, check_log, cycles_to_90pct, duty_cycle_pct,
                               feedthrough_dbc, pin_swing_mvpp, ratio, spur_dbc, swing_mvpp)
from espmiller.waveform import column, read_table

# wrdata columns
TIME = "time"
OUTP = "v(outp)"
OUTN = "v(outn)"
INP = "v(inp)"
INN = "v(inn)"
# Both sources feed the macro from their + terminal, so ngspice reports them negative.
SUPPLY = "i(vcc)"
REFERENCE = "i(viref)"

WAVE_FILE = "wave.txt"
LOG_FILE = "run.log"
TURN_ON = 10e-12
RATIO_CYCLES = 16
WINDOW_CYCLES = 10
# settled part of divide_long, after its start-up
SETTLED_WINDOW = 3e-9
# A source that feeds the macro may read this far positive from rounding.
CURRENT_TOLERANCE = 1e-9

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(hz)?")


def spice_number(text):
    """A number written as in SPICE: 56g, 5.6e10, 28meg."""
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def setting(variable, hint=""):
    """The text of a variable that signoff sets; hint follows "is not set" in the error."""
    text = os.environ.get(variable)
    if not text:
        raise MeasurementError(f"{variable} is not set{hint}")
    return text


def positive_setting(variable, what, hint=""):
    """A positive SPICE number from the environment."""
    text = setting(variable, hint)
    value = spice_number(text)
    if not value > 0:
        raise MeasurementError(f"{variable} = {text} is not a positive {what}")
    return value


def input_frequency():
    """The input frequency from SIGNOFF_FIN, in Hz."""
    return positive_setting("SIGNOFF_FIN", "frequency")


def input_file(variable):
    """A file that signoff names in the environment, such as SIGNOFF_NETLIST."""
    text = setting(variable)
    path = Path(text).resolve()
    if not path.is_file():
        raise MeasurementError(f"{variable} = {text}: no such file")
    return path


def signoff_folder():
    return Path(setting("SIGNOFF_DIR"))


def bench_files():
    """The run folder, header and netlist that signoff gives a bench command."""
    return signoff_folder(), input_file("SIGNOFF_HEADER"), input_file("SIGNOFF_NETLIST")


def deck_template(name):
    """A deck template named on a bench command's line."""
    path = Path(name)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck template")
    return path


def read_template(name):
    """A deck template's text and the folder that {benches} names."""
    path = deck_template(name)
    return path.read_text(), path.resolve().parent


def print_figures(figures):
    """One "name = value" line a figure, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read_log(path):
    """A run's log, checked for a fallback operating point or an aborted analysis."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    check_log(text)
    return text


def output(table, source=WAVE_FILE):
    """Time and v(outp) - v(outn)."""
    return column(table, TIME, source), column(table, OUTP, source) - column(table, OUTN, source)


def undivided(function, *arguments):
    """A figure, or nan where the output does not toggle.

    A divider that does not divide has failed what was measured, and nan fails its row; a missing
    or garbled record is still an error."""
    try:
        return function(*arguments)
    except NoOutput as error:
        print(f"# no output: {error}")
        return math.nan


def output_figures(table, fin, source=WAVE_FILE):
    """ratio over the last 16 output cycles and swing over the last 10."""
    time, differential = output(table, source)
    return {
        "ratio": undivided(ratio, time, differential, fin, RATIO_CYCLES),
        "swing_mvpp": undivided(swing_mvpp, time, differential, fin / 2, WINDOW_CYCLES),
    }


def divide_figures(table, fin, source=WAVE_FILE):
    figures = output_figures(table, fin, source)
    time = column(table, TIME, source)
    stop = time[-1]
    start = stop - WINDOW_CYCLES * 2 / fin

    currents = []
    for name in (SUPPLY, REFERENCE):
        current = average(time, column(table, name, source), start, stop)
        if current > CURRENT_TOLERANCE:
            raise MeasurementError(f"{name} averages {current:+.4g} A: a source feeding the macro reads negative")
        currents.append(current)
    figures["icc_ma"] = -1e3 * sum(currents)

    pins = column(table, INP, source) - column(table, INN, source)
    figures["vin_pin_mvpp"] = pin_swing_mvpp(time, pins, start, stop)

    # printed, no row
    differential = output(table, source)[1]
    figures["duty_cycle_pct"] = undivided(duty_cycle_pct, time, differential, fin / 2, WINDOW_CYCLES)
    figures["feedthrough_dbc"] = undivided(feedthrough_dbc, time, differential, fin, WINDOW_CYCLES)
    return figures


def long_figures(table, fin, source=WAVE_FILE):
    """ratio, swing, spurs and the pins' swing over the settled part of a long run."""
    time, differential = output(table, source)
    fout = fin / 2
    cycles = int(np.floor(SETTLED_WINDOW * fout))
    if time[-1] - time[0] < 1.5 * SETTLED_WINDOW:
        raise MeasurementError(f"{time[-1] - time[0]:.3g} s of record leaves no start-up before the last "
                               f"{SETTLED_WINDOW:.3g} s")
    figures = {
        "ratio": undivided(ratio, time, differential, fin, cycles),
        "swing_mvpp": undivided(swing_mvpp, time, differential, fout, cycles),
    }
    try:
        figures["spur_dbc"], resolution = spur_dbc(time, differential, fout, SETTLED_WINDOW)
        print(f"# spur_dbc resolution {resolution / 1e6:.0f} MHz", flush=True)
    except NoOutput as error:
        print(f"# no output: {error}")
        figures["spur_dbc"] = math.nan
    pins = column(table, INP, source) - column(table, INN, source)
    figures["vin_pin_mvpp"] = pin_swing_mvpp(time, pins, time[-1] - SETTLED_WINDOW, time[-1])
    return figures


def startup_figures(table, fin, source=WAVE_FILE):
    time, differential = output(table, source)
    return {"cycles_to_90pct": undivided(cycles_to_90pct, time, differential, fin / 2, TURN_ON)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"divide": divide_figures, "divide_long": long_figures, "startup": startup_figures, "log": None}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m espmiller.post divide|divide_long|startup|log", file=sys.stderr)
        return 1

    # log: the deck prints its own figures, and only its operating point is checked here
    try:
        folder = signoff_folder()
        read_log(folder / LOG_FILE)
        figures = {}
        if benches[argv[0]]:
            figures = benches[argv[0]](read_table(folder / WAVE_FILE), input_frequency(), str(folder / WAVE_FILE))
    except MeasurementError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
