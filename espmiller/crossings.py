"""The divider's shortest benches at the corner crossings that the specification's ranges allow."""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

from espmiller.configs import derived, load, write
from espmiller.measure import MeasurementError
from espmiller.sweep import source_state

# Devices are hbt (with process for the kit's MOS libraries); a missing res or cap is typical.
CORNERS = [
    {"name": "ss_cold_low", "process": "ss", "hbt": "wcs", "vdd": 3.135, "temp": -40},
    {"name": "ff_hot_low", "process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "vdd": 3.135, "temp": 100},
    {"name": "ff_cold_high", "process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "vdd": 3.465, "temp": -40},
    {"name": "ss_bcs_passives", "process": "ss", "hbt": "wcs", "res": "bcs", "cap": "bcs", "vdd": 3.3, "temp": 27},
    {"name": "ff_wcs_passives", "process": "ff", "hbt": "bcs", "res": "wcs", "cap": "wcs", "vdd": 3.3, "temp": 27},
    {"name": "ss_bcs_hot_low", "process": "ss", "hbt": "wcs", "res": "bcs", "cap": "bcs", "vdd": 3.135, "temp": 100},
    {"name": "ff_cold_low", "process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "vdd": 3.135, "temp": -40},
]
BENCHES = ("divide", "stress", "tia_loop", "sensitivity")
BAND = ["44g", "56g", "60g"]
EDGES = ["44g", "60g"]
SPECS = [
    {"name": "divides", "about": "Divides by two, 200 mVpp input", "figure": "divide.ratio",
     "at": {"fin": BAND, "vin_pp": 0.2}, "min": 1.99, "max": 2.01},
    {"name": "swing", "about": "Differential output swing into the next-stage load", "figure": "divide.swing_mvpp",
     "unit": "mVpp", "at": {"fin": BAND, "vin_pp": 0.2}, "min": 300},
    {"name": "supply_current", "about": "Supply current at the corner's supply, printed only", "figure": "divide.icc_ma",
     "unit": "mA", "at": {"fin": "56g", "vin_pp": 0.2}, "stretch": True},
    {"name": "vce_max", "about": "Largest npn13G2 collector-emitter voltage at the corner's supply",
     "figure": "stress.vce_max_v", "unit": "V", "at": {"fin": EDGES, "vin_pp": 0.2}, "max": 1.6},
    {"name": "vbc_max", "about": "Largest npn13G2 forward base-collector voltage at the corner's supply",
     "figure": "stress.vbc_max_v", "unit": "V", "at": {"fin": EDGES, "vin_pp": 0.2}, "max": 0.3},
    {"name": "tia_phase_margin", "about": "Phase margin of the TIA's shunt-feedback loop",
     "figure": "tia_loop.phase_margin_deg", "unit": "deg", "min": 45},
    {"name": "min_input", "about": "Minimum input at 56 GHz, no mismatch", "figure": "sensitivity.min_input_mvpp",
     "unit": "mVpp", "at": {"fin": "56g"}, "max": 150},
]
DIGITS = {"divides": 4, "swing": 0, "supply_current": 1, "vce_max": 2, "vbc_max": 2, "tia_phase_margin": 0, "min_input": 0}

CONFIG = "crossings.toml"
TABLE = "table.md"
LOG = "sim.log"


def configuration(project):
    return derived(load(project), BENCHES, CORNERS, SPECS,
                   "corner crossings, run once outside CI; the rows hold the specification's bars")


def planned():
    """(row, fin or None) for every value the run must give at each corner."""
    points = []
    for spec in SPECS:
        fins = spec.get("at", {}).get("fin")
        fins = [None] if fins is None else [fins] if isinstance(fins, str) else fins
        points += [(spec["name"], fin) for fin in fins]
    return points


def read_values(path):
    """{(row, corner, fin): value} from signoff's values.csv, fin None for a row without one, and the kinds of
    netlist it names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values, netlists = {}, set()
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    for row in rows:
        if not {"row", "where", "value"} <= set(row):
            raise MeasurementError(f"{path}: columns are {sorted(row)}, not row, where, value")
        words = row["where"].split()
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            value = float(row["value"])
        except ValueError:
            raise MeasurementError(f"{path}: {row['row']} at {row['where']}: {row['value']!r} is no number") from None
        values[row["row"], words[0], settings.get("fin")] = value
        netlists.add(row.get("netlist") or "unnamed netlist")
    return values, netlists


def fails(spec, value):
    if math.isnan(value):
        return True
    return value < spec.get("min", -math.inf) or value > spec.get("max", math.inf)


def bar(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return "none"


def table(values, run):
    """A markdown table, one column a crossing; missing values are named and make it an error."""
    specs = {spec["name"]: spec for spec in SPECS}
    names = [corner["name"] for corner in CORNERS]
    lines = [f"Crossings from {run}. A value that misses its bar is marked (fails); nan means no division.", "",
             "| Figure | Bar | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|"]
    missing = []
    for name, fin in planned():
        spec = specs[name]
        unit = f" ({spec['unit']})" if "unit" in spec else ""
        label = f"{spec['figure']}{unit}" + (f" at {fin}" if fin else "")
        cells = []
        for corner in names:
            value = values.get((name, corner, fin))
            if value is None:
                missing.append(f"{name} at {corner}" + (f", {fin}" if fin else ""))
                cells.append("missing")
                continue
            text = "nan" if math.isnan(value) else f"{value:.{DIGITS[name]}f}"
            if ("min" in spec or "max" in spec) and fails(spec, value):
                text += " (fails)"
            cells.append(text)
        lines.append(f"| {label} | {bar(spec)} | " + " | ".join(cells) + " |")
    corners = [f"{corner['name']}: " + ", ".join(f"{key} {corner[key]}" for key in
                                                  ("process", "hbt", "res", "cap", "vdd", "temp") if key in corner)
               for corner in CORNERS]
    lines += ["", "Corners (res and cap typical where not given): " + "; ".join(corners) + "."]
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m espmiller.crossings")
    parser.add_argument("folder", type=Path, help="for the configuration, the run and the table")
    parser.add_argument("--project", type=Path, default=Path("signoff/espmiller.toml"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--signoff", default="signoff")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit:
        return 1

    try:
        state = source_state()
        config = write(configuration(arguments.project), arguments.folder / CONFIG)
        run = arguments.folder / "sim"
        command = [arguments.signoff, "sim", str(config), *BENCHES, "-j", str(arguments.jobs), "--out", str(run)]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        (arguments.folder / LOG).write_text(done.stdout + done.stderr)
        print(done.stdout + done.stderr, end="", flush=True)

        values, netlists = read_values(run / "spec" / "values.csv")
        text, missing = table(values, f"make crossings, {', '.join(sorted(netlists))}, {state}")
        (arguments.folder / TABLE).write_text(text)
        print(text)
        if missing:
            raise MeasurementError(f"no value for {'; '.join(missing)}; see {arguments.folder / LOG}")
    except (MeasurementError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
