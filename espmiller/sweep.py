"""Minimum input against input frequency at each corner, from the sensitivity bench and from the model."""

import argparse
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from espmiller.measure import MeasurementError

CONFIG = "signoff/espmiller.toml"
BENCH = "sensitivity"
MODEL = "model"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot")
FREQUENCIES_GHZ = tuple(range(30, 91, 6))
TOP_MVPP = 200.0
CEILING_MVPP = 400.0
TABLE = "frequency_sweep.rst"
FIGURE = "frequency_sweep.png"
LOG = "sim.log"
STATE = "sources.txt"
COMMAND = "command.txt"

RESULT = re.compile(r"^min_input_mvpp\s*=\s*(\S+)\s*$", re.MULTILINE)
STEP = re.compile(r"^# step (\d+) vin=(\S+) .* (pass|fail)$", re.MULTILINE)
SAID = re.compile(r"min_input_mvpp=([^,\s]+)")
NO_TOP = "no passing top"
# the search stops where a passing step's pins read more than its vin_pp
REFUSED = re.compile(r"^sensitivity: (step \d+ passed with the pins at .*)$", re.MULTILINE)
CLOSING = "Not a sign-off. "


@dataclass
class Point:
    corner: str
    fin_ghz: int
    min_input_mvpp: float = None  # None: no passing top, or refused
    from_ceiling: bool = False    # 200 mVpp failed, so the search bisected below 400 mVpp
    refused: str = None           # why the search's own guard stopped it


def point_name(corner, settings):
    """A run as signoff names it: the corner, then each setting in name order, numbers as floats."""
    words = [f"{name}={float(value) if isinstance(value, (int, float)) else value}" for name, value in sorted(settings.items())]
    return " ".join([corner, *words])


def run_folder(corner, settings):
    return re.sub(r"[^\w.+-]", "_", point_name(corner, settings))


def _settings(fin_ghz, settings):
    return {"fin": f"{fin_ghz}g", **(settings or {})}


def folder_name(corner, fin_ghz, settings=None):
    return run_folder(corner, _settings(fin_ghz, settings))


def printed_line(output, bench, corner, settings):
    """What signoff printed for one run of a bench, or None."""
    head = f"{bench} {point_name(corner, settings)}: "
    lines = [line[len(head):] for line in output.splitlines() if line.startswith(head)]
    if len(lines) > 1:
        raise MeasurementError(f"signoff printed {len(lines)} lines for {bench} at {point_name(corner, settings)}")
    return lines[0] if lines else None


def signoff_line(output, corner, fin_ghz, settings=None):
    return printed_line(output, BENCH, corner, _settings(fin_ghz, settings))


def command_log(folder, said, where, corner, fin_ghz, settings=None):
    """A run's command log, which signoff must have printed a line for."""
    log = Path(folder) / folder_name(corner, fin_ghz, settings) / "command.log"
    if said is None:
        raise MeasurementError(f"{where}: signoff printed nothing for this run")
    if not log.is_file():
        raise MeasurementError(f"{where}: {log}: no such file")
    return log, log.read_text(errors="replace")


def logged_result(text, said, where):
    """The last min_input_mvpp of a log, checked against what signoff printed; None where there is none."""
    results = RESULT.findall(text)
    if not results:
        return None
    value = float(results[-1])
    printed = SAID.search(said)
    if not printed or abs(float(printed[1]) - value) > 1e-3 * abs(value):
        raise MeasurementError(f"{where}: the log says min_input_mvpp = {value:g}, signoff printed {said!r}")
    return value


def no_result(log, text, where):
    last = text.strip().splitlines()[-1] if text.strip() else "an empty log"
    return MeasurementError(f"{where}: no result and no failing top in {log}: {last}")


def read_point(folder, said, corner, fin_ghz, settings=None):
    """One run's result from its command log, checked against what signoff printed for it."""
    where = f"{corner} at {fin_ghz} GHz" + "".join(f", {name} {value}" for name, value in (settings or {}).items())
    log, text = command_log(folder, said, where, corner, fin_ghz, settings)
    steps = [(float(vin), verdict == "pass") for _, vin, verdict in STEP.findall(text)]
    value = logged_result(text, said, where)
    if value is not None:
        ceiling = any(vin == TOP_MVPP and not passed for vin, passed in steps)
        return Point(corner, fin_ghz, value, ceiling)

    # A search whose top and ceiling both fail is a result; any other failure is not.
    if "exited with" in said and NO_TOP in text and [passed for _, passed in steps] == [False] * 3 and [vin for vin, _ in steps[1:]] == [
            TOP_MVPP, CEILING_MVPP]:
        return Point(corner, fin_ghz, None)
    refused = REFUSED.findall(text)
    if "exited with" in said and refused:
        return Point(corner, fin_ghz, None, refused=refused[-1])
    raise no_result(log, text, where)


def collect(folder, output, corners=CORNERS, frequencies=FREQUENCIES_GHZ):
    spec = Path(folder) / "spec" / BENCH
    return [read_point(spec, signoff_line(output, corner, fin), corner, fin)
            for fin in frequencies for corner in corners]


def read_model_point(folder, said, corner, fin_ghz):
    """The model's minimum input for one run, or none where the model does not divide at its top."""
    where = f"model at {corner}, {fin_ghz} GHz"
    log, text = command_log(folder, said, where, corner, fin_ghz)
    value = logged_result(text, said, where)
    if value is not None:
        return Point(corner, fin_ghz, value)
    if "exited with" in said and NO_TOP in text:
        return Point(corner, fin_ghz, None)
    raise no_result(log, text, where)


def collect_model(folder, output, corners=CORNERS, frequencies=FREQUENCIES_GHZ):
    spec = Path(folder) / "spec" / MODEL
    return [read_model_point(spec, printed_line(output, MODEL, corner, _settings(fin, None)), corner, fin)
            for fin in frequencies for corner in corners]


def cell(point):
    if point.refused:
        return "pins"
    if point.min_input_mvpp is None:
        return "none"
    return f"{point.min_input_mvpp:.0f}" + (" *" if point.from_ceiling else "")


def model_folder(folder):
    """The model's runs beside the transistors': signoff empties its folder before each run."""
    return Path(folder).with_name(Path(folder).name + "_model")


def table(points, run, corners=CORNERS, model_points=None, model_run=None):
    frequencies = sorted({point.fin_ghz for point in points})
    by_key = {(point.corner, point.fin_ghz): point for point in points}
    model = {(point.corner, point.fin_ghz): point for point in model_points or []}
    title = f"Minimum input (mVpp) against input frequency, {run}"
    if model_points:
        title = f"Minimum input (mVpp) against input frequency, transistors / model; transistors: {run}; model: {model_run}"
    lines = [
        f".. Generated by make sweep (espmiller/sweep.py); do not edit.",
        "",
        f".. list-table:: {title}",
        "   :header-rows: 1",
        "",
        "   * - fin (GHz)",
    ]
    lines += [f"     - {corner}" for corner in corners]
    for fin in frequencies:
        lines.append(f"   * - {fin}")
        for corner in corners:
            text = cell(by_key[corner, fin])
            if model_points:
                text += " / " + cell(model[corner, fin])
            lines.append(f"     - {text}")
    lines += [
        "",
        f"none: {TOP_MVPP:.0f} and {CEILING_MVPP:.0f} mVpp both fail. "
        f"\\*: {TOP_MVPP:.0f} mVpp fails, so the search bisects between {TOP_MVPP:.0f} and {CEILING_MVPP:.0f} mVpp.",
    ]
    if model_points:
        lines.append("The model bisects from 5 mVpp to 200, or to 400 where 200 fails; none: it divides at neither.")
    refused = [point for point in points if point.refused]
    if refused:
        lines.append("pins: no figure; the search stopped because a passing step's pins read more than its vin_pp ("
                     + "; ".join(f"{point.corner} at {point.fin_ghz} GHz: {point.refused}" for point in refused) + ").")
    lines.append("")
    return "\n".join(lines)


def figure(points, run, path, corners=CORNERS, model_points=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    axes_figure, axes = plt.subplots(figsize=(7, 3.4), dpi=100)
    axes.axvspan(44, 60, color="0.92", label="44 to 60 GHz")
    axes.axhline(TOP_MVPP, color="0.5", linestyle=":", linewidth=1)
    for index, corner in enumerate(corners):
        mine = sorted((point for point in points if point.corner == corner), key=lambda point: point.fin_ghz)
        found = [point for point in mine if point.min_input_mvpp is not None]
        line, = axes.plot([point.fin_ghz for point in found], [point.min_input_mvpp for point in found],
                          marker="o", markersize=3, label=corner)
        # side by side where several corners have none
        shift = 0.7 * (index - (len(corners) - 1) / 2)
        missing = [point.fin_ghz + shift for point in mine if point.min_input_mvpp is None and not point.refused]
        if missing:
            axes.plot(missing, [CEILING_MVPP] * len(missing), linestyle="none", marker="x", color=line.get_color())
        modelled = sorted((point for point in model_points or [] if point.corner == corner and
                           point.min_input_mvpp is not None), key=lambda point: point.fin_ghz)
        if modelled:
            axes.plot([point.fin_ghz for point in modelled], [point.min_input_mvpp for point in modelled],
                      linestyle="--", linewidth=1, color=line.get_color())
    axes.plot([], [], linestyle="none", marker="x", color="0.3", label="none up to\n400 mVpp")
    if model_points:
        axes.plot([], [], linestyle="--", linewidth=1, color="0.3", label="model")
    axes.set_ylim(0, CEILING_MVPP * 1.05)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("minimum input (mVpp)")
    axes.set_title("\n".join(textwrap.wrap(run, 70)), fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes_figure.tight_layout()
    axes_figure.savefig(path, bbox_inches="tight")
    plt.close(axes_figure)


def source_state():
    """The commit, and whether the circuit, benches or configuration differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if commit.returncode != 0:
        raise MeasurementError("git rev-parse failed: " + commit.stderr.strip())
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "spice", "benches", "signoff"],
                             capture_output=True, text=True).stdout.strip()
    return f"commit {commit.stdout.strip()}" + (" with local changes" if changed else "")


def run_name(output, state, target="make sweep"):
    """Which netlists and which sources a run used, from signoff's closing line."""
    closing = [line for line in output.splitlines() if line.startswith(CLOSING)]
    if len(closing) != 1 or "; runs in" not in closing[0]:
        raise MeasurementError(f"signoff printed {len(closing)} closing lines naming the netlists, one expected")
    netlists = closing[0][len(CLOSING):].split("; runs in")[0].strip()
    return f"{target}, {netlists[:1].lower()}{netlists[1:]}, {state}"


def run_signoff(command, folder):
    """signoff's output, kept in folder with the source state. signoff empties folder first."""
    state = source_state()
    print(" ".join(command), flush=True)
    done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = done.stdout + done.stderr
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / LOG).write_text(output)
    (Path(folder) / STATE).write_text(state + "\n")
    (Path(folder) / COMMAND).write_text(" ".join(command) + "\n")
    # signoff exits 1 for a row that fails too; the readers tell that apart from a crash.
    return output


def read_run(folder):
    """signoff's output, the source state and the command of an earlier run_signoff."""
    texts = []
    for name in (LOG, STATE, COMMAND):
        if not (Path(folder) / name).is_file():
            raise MeasurementError(f"{Path(folder) / name}: no such file")
        texts.append((Path(folder) / name).read_text())
    output, state, command = texts
    return output, state.strip(), command.strip()


def simulate(signoff, folder, jobs, corners=CORNERS, frequencies=FREQUENCIES_GHZ, bench=BENCH):
    command = [signoff, "sim", CONFIG, bench, "--samples", "0", "--corner", ",".join(corners),
               "--at", "fin=" + ",".join(f"{fin}g" for fin in frequencies), "-j", str(jobs), "--out", str(folder)]
    return run_signoff(command, folder)


def generator_arguments(program, figures_help, out, argv):
    """The arguments that every generator of a table takes, or None where they do not parse."""
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("figures", type=Path, help=figures_help)
    parser.add_argument("--out", type=Path, default=Path(out))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--collect", action="store_true", help="read an earlier run in --out, simulate nothing")
    try:
        return parser.parse_args(argv)
    except SystemExit:
        return None


def main(argv=None):
    arguments = generator_arguments("python3 -m espmiller.sweep", "folder for the table and the figure", "build/sweep", argv)
    if arguments is None:
        return 1

    try:
        modelled = model_folder(arguments.out)
        if not arguments.collect:
            simulate(arguments.signoff, arguments.out, arguments.jobs)
            simulate(arguments.signoff, modelled, arguments.jobs, bench=MODEL)
        output, state, _ = read_run(arguments.out)
        points = collect(arguments.out, output)
        run = run_name(output, state)
        model_output, model_state, _ = read_run(modelled)
        model_points = collect_model(modelled, model_output)
        model_run = run_name(model_output, model_state)
        text = table(points, run, model_points=model_points, model_run=model_run)
        arguments.figures.mkdir(parents=True, exist_ok=True)
        (arguments.figures / TABLE).write_text(text)
        figure(points, f"transistors (solid): {run}; model (dashed): {model_run}", arguments.figures / FIGURE,
               model_points=model_points)
    except (MeasurementError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    print(text)
    refused = [point for point in points if point.refused]
    if refused:
        print(f"sweep: {len(refused)} points without a figure, marked pins in the table", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
