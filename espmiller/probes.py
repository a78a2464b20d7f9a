"""Phase margin of the TIA's shunt-feedback loop, with its two 0 V probes put into a copy of the netlist."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from espmiller.measure import MeasurementError, run_ngspice
from espmiller.netlist import Netlist, instances, node_name, splice
from espmiller.post import bench_files, print_figures, read_template

RESISTOR = "rppd"
CAPACITOR = "cap_cmim"
INSTANCE = "xdut"
NETLIST_COPY = "probed.spice"
DECK = "deck.sp"
LOG_FILE = "run.log"
FIGURES = ("phase_margin_deg", "low_frequency_gain")
PLACEHOLDERS = ("{header}", "{netlist}", "{benches}", "{input_a}", "{input_b}", "{probe_a}", "{probe_b}",
                "{source_a}", "{source_b}")


@dataclass
class Place:
    """A subcircuit that holds the TIA, and its (output, input) nets on each side."""
    subcircuit: str
    sides: tuple


# The schematic's own cell first; the flat extracted loop holds the same nets under the loop's names.
PLACES = (
    Place("tia", (("outn", "inp"), ("outp", "inn"))),
    Place("loop", (("tian", "mixp"), ("tiap", "mixn"))),
)
SIDES = ("a", "b")


@dataclass
class Probe:
    side: str
    output: str
    input: str
    node: str
    source: str
    moved: tuple   # the feedback elements' names
    others: tuple  # other two-terminal elements between output and input, left in place


def feedback(subcircuit, output, input_net):
    """The one rppd joined between output and input, the cap_cmim across it if there is one, and any other
    two-terminal element between them."""
    pair = {output.lower(), input_net.lower()}
    joined = [element for element in subcircuit.elements
              if len(element.nodes) >= 2 and {node.lower() for node in element.nodes[:2]} == pair]
    chosen = []
    for model, allowed in ((RESISTOR, (1,)), (CAPACITOR, (0, 1))):
        found = [element for element in joined if element.model == model]
        if len(found) not in allowed:
            names = ", ".join(element.name for element in found)
            expected = "one" if allowed == (1,) else "at most one"
            raise MeasurementError(f"subckt {subcircuit.name}: {len(found)} {model} between {output} and {input_net}"
                                   f"{' (' + names + ')' if names else ''}, {expected} expected")
        chosen.extend(found)
    others = [element for element in joined if element.kind != "x"]
    return chosen, others


def insert_probes(netlist, place):
    """Moves each side's feedback elements from the TIA input to a new node and puts a 0 V source from that node
    to the input. The plus end of each source is on the feedback side."""
    subcircuit = netlist.subcircuits.get(place.subcircuit)
    if subcircuit is None:
        raise MeasurementError(f"the netlist has no subckt {place.subcircuit}")
    probes = []
    for side, (output, input_net) in zip(SIDES, place.sides):
        node, source = f"probe_{side}", f"vprobe_{side}"
        if node in subcircuit.nets() or source in subcircuit.element_names():
            raise MeasurementError(f"subckt {subcircuit.name} already has {node} or {source}")
        elements, others = feedback(subcircuit, output, input_net)
        probes.append((side, output, input_net, node, source, elements, others))

    # every side is checked before any is changed
    placed = []
    for side, output, input_net, node, source, elements, others in probes:
        for element in elements:
            netlist.reconnect(element, input_net, node)
        netlist.add(subcircuit, f"{source} {node} {input_net} 0")
        placed.append(Probe(side, output, input_net, node, source, tuple(element.name for element in elements),
                            tuple(element.name for element in others)))
    return placed


def fill(template, values):
    missing = [name for name in PLACEHOLDERS if name not in template]
    if missing:
        raise MeasurementError(f"the deck template lacks {', '.join(missing)}")
    for name in PLACEHOLDERS:
        template = template.replace(name, str(values[name]))
    return template


def place_in_deck(template, folder, header, netlist_path, benches, place):
    """Path and port nodes of the one instance of the place's subcircuit below the bench's INSTANCE."""
    values = {name: "0" for name in PLACEHOLDERS}
    values.update({"{header}": header, "{netlist}": netlist_path, "{benches}": benches})
    deck = Path(folder) / DECK
    deck.write_text(fill(template, values))
    found = [(path, ports) for path, ports in instances(Netlist(splice(deck)), place.subcircuit)
             if path.startswith(INSTANCE + ".")]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} instances of {place.subcircuit} below {INSTANCE}, one expected")
    return found[0]


def choose(netlist_text, template, folder, header, netlist_path, benches):
    """The one place that the netlist defines, the bench instantiates, and that holds the feedback elements:
    the edited netlist, the instance path and the probes."""
    placed, errors = [], []
    for place in PLACES:
        netlist = Netlist(netlist_text)
        if place.subcircuit not in netlist.subcircuits:
            continue
        try:
            path, ports = place_in_deck(template, folder, header, netlist_path, benches, place)
            probes = insert_probes(netlist, place)
        except MeasurementError as error:
            errors.append(f"{place.subcircuit}: {error}")
            continue
        placed.append((netlist, path, ports, probes))
    if len(placed) != 1:
        found = ", ".join(path for _, path, _, _ in placed) or "none"
        raise MeasurementError(f"{len(placed)} places for the probes ({found}); " + "; ".join(errors))
    return placed[0]


def figures(log_text):
    """Each of FIGURES, printed exactly once as 'name = number'."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"the log holds {len(found)} lines of {name}, one expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} = {found[0]} is not a number") from None
        if values[name] != values[name] or abs(values[name]) == float("inf"):
            raise MeasurementError(f"{name} = {found[0]} is not finite")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m espmiller.probes TEMPLATE", file=sys.stderr)
        return 1

    try:
        template, benches = read_template(argv[0])
        folder, header, netlist_path = bench_files()

        netlist, path, ports, probes = choose(netlist_path.read_text(errors="replace"), template, folder, header,
                                              netlist_path, benches)
        copy = folder / NETLIST_COPY
        copy.write_text(netlist.text())

        values = {"{header}": header, "{netlist}": copy, "{benches}": benches}
        for probe in probes:
            values[f"{{input_{probe.side}}}"] = node_name(path, ports, netlist.global_nodes, probe.input)
            values[f"{{probe_{probe.side}}}"] = f"{path}.{probe.node}"
            values[f"{{source_{probe.side}}}"] = f"v.{path}.{probe.source}"
        (folder / DECK).write_text(fill(template, values))

        result = figures(run_ngspice(folder, DECK, LOG_FILE))
    except (MeasurementError, OSError) as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1

    for probe in probes:
        others = f"; left in place: {', '.join(probe.others)}" if probe.others else ""
        print(f"# probe {probe.source} in {path}: {', '.join(probe.moved)} moved from {probe.input}{others}")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
