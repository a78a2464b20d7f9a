"""Swing, minimum input and supply current against temperature and supply at tt, 56 GHz."""

import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from espmiller.measure import MeasurementError
from espmiller.search import RATIO_HIGH, RATIO_LOW
from espmiller.sweep import (CEILING_MVPP, CONFIG, TOP_MVPP, cell, generator_arguments, point_name, printed_line, read_point,
                             read_run, run_folder, run_name, run_signoff)

CORNER = "tt"
TEMPERATURES = (-40, 0, 27, 60, 100)
SUPPLIES = (3.135, 3.3, 3.465)
FIN_GHZ = 56
VIN_PP = 0.2
DIVIDE = "divide"
SENSITIVITY = "sensitivity"
TARGET = "make temperature"
TABLE = "temperature.rst"
FIGURE = "temperature.png"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
NOT_DIVIDING = "does not divide"
ERROR = "error"


@dataclass
class Failed:
    """A run that crashed or left no readable log. It stands in the table as an error and fails the target."""
    message: str


def attempt(function, *arguments):
    """What function reads, or Failed with its message."""
    try:
        return function(*arguments)
    except MeasurementError as error:
        return Failed(str(error).replace(str(Path.cwd()) + "/", ""))


def errors(points):
    return [value.message for pair in points.values() for value in pair if isinstance(value, Failed)]


def finish(program, text, messages):
    """The table printed, then each failed run's message; any failed run fails the target."""
    print(text)
    for message in messages:
        print(f"{program}: {message}", file=sys.stderr)
    return 1 if messages else 0


def read_figures(folder, said, corner, settings, names):
    """One run's figures from its command log, checked against what signoff printed for it."""
    where = point_name(corner, settings)
    if said is None:
        raise MeasurementError(f"{where}: signoff printed nothing for this run")
    log = Path(folder) / run_folder(corner, settings) / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{where}: {log}: no such file; signoff printed {said!r}")
    try:
        found = {name: float(value) for name, value in FIGURE_LINE.findall(log.read_text(errors="replace"))}
    except ValueError as error:
        raise MeasurementError(f"{where}: {log}: {error}") from None

    printed = dict(word.split("=", 1) for word in said.split(", ") if "=" in word)
    figures = {}
    for name in names:
        if name not in found or name not in printed:
            raise MeasurementError(f"{where}: no {name} in {log}, or signoff printed none: {said!r}")
        value, shown = found[name], printed[name]
        # signoff prints none for nan, and five digits otherwise
        agrees = shown == "none" if math.isnan(value) else (
            shown != "none" and abs(float(shown) - value) <= 1e-4 * abs(value) + 1e-9)
        if not agrees:
            raise MeasurementError(f"{where}: the log says {name} = {value:g}, signoff printed {said!r}")
        figures[name] = value
    return figures


def divides(figures):
    return RATIO_LOW <= figures["ratio"] <= RATIO_HIGH


def failure(figures):
    """How a point that does not divide is printed."""
    if math.isnan(figures["ratio"]):
        return f"{NOT_DIVIDING} (no output)"
    return f"{NOT_DIVIDING} (ratio {figures['ratio']:.4f})"


def settings(temperature, supply, divide=True):
    chosen = {"fin": f"{FIN_GHZ}g", "temp": float(temperature), "vdd": float(supply)}
    return chosen | {"vin_pp": VIN_PP} if divide else chosen


def commands(signoff, folder, jobs):
    """The divide and sensitivity runs, each into its own folder."""
    temperatures = ",".join(f"{temperature:g}" for temperature in TEMPERATURES)
    supplies = ",".join(f"{supply:g}" for supply in SUPPLIES)
    shared = ["--corner", CORNER, "--at", f"fin={FIN_GHZ}g", "--at", f"temp={temperatures}", "--at", f"vdd={supplies}",
              "-j", str(jobs)]
    return {
        DIVIDE: [signoff, "sim", CONFIG, DIVIDE, *shared, "--at", f"vin_pp={VIN_PP:g}", "--out", str(Path(folder) / DIVIDE)],
        SENSITIVITY: [signoff, "sim", CONFIG, SENSITIVITY, "--samples", "0", *shared, "--out",
                      str(Path(folder) / SENSITIVITY)],
    }


def collect(folder):
    """{(temperature, supply): (divide figures, sensitivity point)}, the run's name and its commands."""
    runs = {bench: read_run(Path(folder) / bench) for bench in (DIVIDE, SENSITIVITY)}
    names = {run_name(output, state, TARGET) for output, state, _ in runs.values()}
    if len(names) != 1:
        raise MeasurementError(f"the divide and sensitivity runs differ in netlists or sources: {'; '.join(sorted(names))}")

    divide_output, sensitivity_output = runs[DIVIDE][0], runs[SENSITIVITY][0]
    points = {}
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            chosen = settings(temperature, supply)
            said = printed_line(divide_output, DIVIDE, CORNER, chosen)
            figures = attempt(read_figures, Path(folder) / DIVIDE / "spec" / DIVIDE, said, CORNER, chosen,
                              ("ratio", "swing_mvpp", "icc_ma"))
            conditions = {"temp": float(temperature), "vdd": float(supply)}
            said = printed_line(sensitivity_output, SENSITIVITY, CORNER, settings(temperature, supply, divide=False))
            threshold = attempt(read_point, Path(folder) / SENSITIVITY / "spec" / SENSITIVITY, said, CORNER, FIN_GHZ,
                                conditions)
            points[temperature, supply] = figures, threshold
    return points, names.pop(), [command for _, _, command in runs.values()]


def list_table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - temperature (C)"]
    lines += [f"     - {supply:g} V" for supply in SUPPLIES]
    for temperature in TEMPERATURES:
        lines.append(f"   * - {temperature:g}")
        lines += [f"     - {rows(temperature, supply)}" for supply in SUPPLIES]
    return lines + [""]


def table(points, run, run_commands):
    def swing(temperature, supply):
        figures = points[temperature, supply][0]
        if isinstance(figures, Failed):
            return ERROR
        return f"{figures['swing_mvpp']:.0f}" if divides(figures) else failure(figures)

    def threshold(temperature, supply):
        point = points[temperature, supply][1]
        return ERROR if isinstance(point, Failed) else cell(point)

    def current(temperature, supply):
        figures = points[temperature, supply][0]
        return ERROR if isinstance(figures, Failed) else f"{figures['icc_ma']:.1f}"

    lines = [f".. Generated by {TARGET} (espmiller/temperature.py); do not edit.", "",
             f"From {run}, at tt and {FIN_GHZ} GHz, with these commands::", ""]
    lines += [f"   {command}" for command in run_commands]
    lines += [""]
    lines += list_table(f"Output swing into the load (mVpp), {VIN_PP * 1e3:.0f} mVpp input", swing)
    lines += list_table("Minimum input (mVpp), no mismatch", threshold)
    lines += list_table(f"Supply current, vcc and iref (mA), {VIN_PP * 1e3:.0f} mVpp input", current)
    lines += [f"none: {TOP_MVPP:.0f} and {CEILING_MVPP:.0f} mVpp both fail. \\*: {TOP_MVPP:.0f} mVpp fails, so the search "
              f"bisects between {TOP_MVPP:.0f} and {CEILING_MVPP:.0f} mVpp. A swing that reads \"{NOT_DIVIDING}\" has a ratio "
              f"outside {RATIO_LOW:g} to {RATIO_HIGH:g}.", ""]
    if errors(points):
        lines += [f"{ERROR}: the run crashed or left no readable log, and {TARGET} failed:", ""]
        lines += [f"- ``{message}``" for message in errors(points)] + [""]
    return "\n".join(lines)


def figure(points, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # label, value or None, and where a None is marked; errors are left out
    panels = (
        ("swing (mVpp)", lambda figures, threshold: figures["swing_mvpp"] if divides(figures) else None, 0, 0),
        ("minimum input (mVpp)", lambda figures, threshold: threshold.min_input_mvpp, CEILING_MVPP, 1),
        ("supply current (mA)", lambda figures, threshold: figures["icc_ma"], 0, 0),
    )
    drawing, axes = plt.subplots(1, 3, figsize=(9, 2.9), dpi=90)
    for (label, value, mark, source), panel in zip(panels, axes):
        for supply in SUPPLIES:
            values = {temperature: value(*points[temperature, supply]) for temperature in TEMPERATURES
                      if not isinstance(points[temperature, supply][source], Failed)}
            found = [temperature for temperature, number in values.items() if number is not None]
            line, = panel.plot(found, [values[temperature] for temperature in found], marker="o", markersize=3,
                               label=f"{supply:g} V")
            missing = [temperature for temperature, number in values.items() if number is None]
            if missing:
                panel.plot(missing, [mark] * len(missing), linestyle="none", marker="x", color=line.get_color())
        panel.set_xlabel("temperature (C)")
        panel.set_ylabel(label)
        panel.set_ylim(bottom=0)
        panel.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    left_out = f"; runs in error ({len(errors(points))}) left out" if errors(points) else ""
    drawing.suptitle("\n".join(textwrap.wrap(f"{run}. tt, {FIN_GHZ} GHz, {VIN_PP * 1e3:.0f} mVpp for swing and current; "
                                             f"x: does not divide, or divides at no input up to {CEILING_MVPP:.0f} mVpp"
                                             f"{left_out}", 130)), fontsize=7)
    drawing.tight_layout()
    drawing.savefig(path)
    plt.close(drawing)


def main(argv=None):
    arguments = generator_arguments("python3 -m espmiller.temperature", "folder for the table and the figure", "build/temperature", argv)
    if arguments is None:
        return 1

    try:
        if not arguments.collect:
            for bench, command in commands(arguments.signoff, arguments.out, arguments.jobs).items():
                run_signoff(command, arguments.out / bench)
        points, run, run_commands = collect(arguments.out)
        arguments.figures.mkdir(parents=True, exist_ok=True)
        text = table(points, run, run_commands)
        (arguments.figures / TABLE).write_text(text)
        figure(points, run, arguments.figures / FIGURE)
    except (MeasurementError, OSError) as error:
        print(f"temperature: {error}", file=sys.stderr)
        return 1

    return finish("temperature", text, errors(points))


if __name__ == "__main__":
    sys.exit(main())
