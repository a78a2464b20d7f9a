"""Transient decks run from an operating point whose device temperatures are held.

ngspice's Newton steps from its initial guess drive a self-heating npn13G2's thermal node to NaN, and ngspice
zeroes only the first such NaN in a process: a later operating point of the same run that draws one fails on
singular matrices (design notes, Self-heating NaN, traced)."""

import math
import re
import sys
from pathlib import Path

from espmiller.measure import MeasurementError, run_ngspice
from espmiller.netlist import splice
from espmiller.post import bench_files, deck_template, input_frequency, positive_setting, spice_number
from espmiller.stress import npn_terminals

DECK = "deck.sp"
LOG = "run.log"
# not .sp, so that the stress script reads only the deck itself
FIRST_DECK = "operating.cir"
FIRST_LOG = "operating.log"
NODES = "nodes.txt"
OPERATING = "operating.spice"
PLACEHOLDERS = ("{header}", "{netlist}", "{benches}", "{operating}", "{fin}", "{vin_pp}")

ITERATIONS = 6
# K; the rise that a device's power gives against the one held, after the last iteration
RESIDUAL_K = 0.1
MODEL = "npn13g2_nx_vbic"
# seed levels: 0.5 mV either side of each TIA output's own level (design report, Benches)
SEEDS = {"seed_positive": 0.5e-3, "seed_negative": -0.5e-3}
# a control section that starts with this comment runs at the held operating point, not in the deck
AT_OPERATING_POINT = "* at the operating point"

CONTROL = re.compile(r"^[ \t]*\.control\b.*?^[ \t]*\.endc\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE | re.MULTILINE)
WRITTEN = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
RISE = re.compile(r"^rise (\S+) (\S+)\s*$", re.MULTILINE)
RESIDUAL = re.compile(r"^residual(\d+) = (\S+)\s*$", re.MULTILINE)


def split(text):
    """The deck without its control sections marked AT_OPERATING_POINT, and those sections' bodies."""
    kept, measures = [], []
    position = 0
    for match in CONTROL.finditer(text):
        body = match[0].split("\n", 1)[1] if "\n" in match[0] else ""
        if body.lstrip().lower().startswith(AT_OPERATING_POINT):
            kept.append(text[position:match.start()])
            measures.append(re.sub(r"^\s*\.endc\b.*$", "", body, flags=re.IGNORECASE | re.MULTILINE).strip())
            position = match.end()
    kept.append(text[position:])
    return "".join(kept), "\n".join(measures)


def devices(text):
    """Paths of every npn13G2 that the spliced deck reaches, as ngspice names them."""
    return [path for path, *_ in npn_terminals(text)]


def first_control(paths, measures="", levels=()):
    """The first operating point's control section: the thermal nodes held, their rises updated ITERATIONS times;
    then the nodes in levels printed in full."""
    lines = [".control"]
    lines += [f"set thermal{number} = 0" for number in range(1, len(paths) + 1)]
    lines.append("op")
    for _ in range(ITERATIONS):
        for number, path in enumerate(paths, 1):
            lines += [f"let rise = $thermal{number} + @{path}:{MODEL}[rth] * i(vthermal{number})",
                      f"set thermal{number} = $&rise",
                      f"alterparam thermal{number} = $thermal{number}"]
        lines += ["reset", "op"]
    for number, path in enumerate(paths, 1):
        lines += [f"let residual{number} = @{path}:{MODEL}[rth] * i(vthermal{number})",
                  f"print residual{number}",
                  f'echo "rise {path} $thermal{number}"']
    lines.append(f"wrnodev {NODES}")
    lines += [f"print v({node})" for node in levels]
    if measures:
        lines.append(measures)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def first_deck(deck, measures="", levels=()):
    """The deck's circuit, spliced, with a source on every thermal node and its own control sections replaced by
    the held operating point."""
    text = splice(deck)
    circuit = END.sub("", CONTROL.sub("", text)).rstrip()
    if not circuit.strip():
        raise MeasurementError(f"{deck}: no circuit")
    paths = devices(text)
    holds = []
    for number, path in enumerate(paths, 1):
        holds += [f".param thermal{number}=0", f"vthermal{number} {path}.t 0 dc {{thermal{number}}}"]
    return circuit + "\n* thermal nodes held\n" + "\n".join(holds) + "\n" + first_control(paths, measures, levels), paths


def node_voltages(written):
    """{node: volts} from ngspice's wrnodev file."""
    found = {}
    for number, line in enumerate(written.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = WRITTEN.match(line.strip())
        if not match:
            raise MeasurementError(f"{NODES} line {number}: not a node voltage: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{NODES} line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{NODES} line {number}: {match[1]} is {match[2]}")
        found[match[1].lower()] = value
    if not found:
        raise MeasurementError(f"{NODES} holds no node voltage")
    return found


def seed_nodes(text):
    """{parameter: node} of each seed level that an .ic of the deck sets."""
    held = "\n".join(line for line in text.splitlines() if line.strip().lower().startswith(".ic"))
    found = {}
    for name in SEEDS:
        nodes = {node.lower() for node in re.findall(rf"v\(\s*([^)\s]+)\s*\)\s*=\s*\{{\s*{name}\s*\}}", held, re.IGNORECASE)}
        if len(nodes) > 1:
            raise MeasurementError(f"{name} sets {len(nodes)} nodes: {', '.join(sorted(nodes))}")
        if nodes:
            found[name] = nodes.pop()
    return found


def rises(log, paths):
    """{path: K} that the first operating point held at its end, checked against the rise its power gives."""
    held = {path.lower(): value for path, value in RISE.findall(log)}
    missing = [path for path in paths if path.lower() not in held]
    if missing:
        raise MeasurementError(f"the first operating point printed no rise for {', '.join(missing[:3])}")
    try:
        values = {path: float(held[path.lower()]) for path in paths}
    except ValueError as error:
        raise MeasurementError(f"a rise that is not a number: {error}") from None
    residuals = {int(number): float(value) for number, value in RESIDUAL.findall(log)}
    if len(residuals) != len(paths):
        raise MeasurementError(f"{len(residuals)} residuals printed for {len(paths)} devices")
    for number, path in enumerate(paths, 1):
        if not (math.isfinite(values[path]) and math.isfinite(residuals[number])):
            raise MeasurementError(f"{path}: rise {values[path]}, residual {residuals[number]}")
        if abs(residuals[number]) > RESIDUAL_K:
            raise MeasurementError(f"{path}: its power gives {residuals[number]:+.3g} K more than the rise held "
                                   f"after {ITERATIONS} iterations")
    return values


def operating_text(levels, held):
    """The deck's include: seed levels and the thermal nodes' rises, held through the transient's operating point."""
    lines = ["* from the first operating point, thermal nodes held"]
    lines += [f".param {name}={value:.9g}" for name, value in levels.items()]
    lines += [f".ic v({path}.t)={rise:.6g}" for path, rise in held.items()]
    return "\n".join(lines) + "\n"


def prepare(folder, deck=DECK, measures=""):
    """Runs the first operating point for folder/deck and writes folder/operating.spice, which the deck includes;
    returns the first operating point's log."""
    folder = Path(folder)
    operating = folder / OPERATING
    # placeholders, so that the deck reads before its levels are known
    operating.write_text("* before the first operating point\n"
                         + "".join(f".param {name}=0\n" for name in SEEDS))
    (folder / NODES).unlink(missing_ok=True)
    seeds = seed_nodes(splice(folder / deck))
    text, paths = first_deck(folder / deck, measures, seeds.values())
    (folder / FIRST_DECK).write_text(text)
    log = run_ngspice(folder, FIRST_DECK, FIRST_LOG)
    written = folder / NODES
    if not written.is_file():
        raise MeasurementError(f"the first operating point wrote no {written}; see {folder / FIRST_LOG}")
    node_voltages(written.read_text(errors="replace"))

    # wrnodev keeps six digits; the seed's 1 mV needs the printed ten
    levels = {}
    for name, node in seeds.items():
        found = re.findall(rf"^v\({re.escape(node)}\) = (\S+)\s*$", log, re.IGNORECASE | re.MULTILINE)
        if not found:
            raise MeasurementError(f"{name}: the first operating point printed no v({node})")
        level = spice_number(found[-1])
        if not math.isfinite(level):
            raise MeasurementError(f"{name}: v({node}) = {found[-1]}")
        levels[name] = level + SEEDS[name]
    operating.write_text(operating_text(levels, rises(log, paths)))
    return log


def fill(template, values):
    """The template with each {name} replaced; every placeholder of PLACEHOLDERS must be there."""
    missing = [name for name in PLACEHOLDERS if name not in template]
    if missing:
        raise MeasurementError(f"the deck template lacks {', '.join(missing)}")
    for name, value in values.items():
        template = template.replace("{" + name + "}", str(value))
    left = sorted(set(name for name in PLACEHOLDERS if name in template))
    if left:
        raise MeasurementError(f"no value for {', '.join(left)}")
    return template


def input_amplitude():
    """vin_pp from SIGNOFF_VIN_PP, in V."""
    return positive_setting("SIGNOFF_VIN_PP", "amplitude", ": the row must give vin_pp")


def run(template, folder, header, netlist, fin, vin_pp):
    """Fills the template into folder/deck.sp, runs the first operating point and then the deck; the log's text."""
    template = Path(template)
    folder = Path(folder)
    values = {"header": header, "netlist": netlist, "benches": template.resolve().parent,
              "operating": folder / OPERATING, "fin": f"{fin:.9g}", "vin_pp": f"{vin_pp:.9g}"}
    deck, measures = split(fill(template.read_text(), values))
    (folder / DECK).write_text(deck)
    prepare(folder, DECK, measures)
    return run_ngspice(folder, DECK, LOG)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m espmiller.operating TEMPLATE", file=sys.stderr)
        return 1
    try:
        run(deck_template(argv[0]), *bench_files(), input_frequency(), input_amplitude())
    except (MeasurementError, OSError) as error:
        print(f"operating: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
