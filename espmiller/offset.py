"""Sensitivity search with the input pair's offset forced by a DC source in a copy of the netlist."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from espmiller.measure import MeasurementError
from espmiller.netlist import Netlist, instances, node_name, splice
from espmiller.operating import OPERATING
from espmiller.post import deck_template, input_file, input_frequency, signoff_folder
from espmiller.search import SearchError
from espmiller.sensitivity import fill, report, search

RESISTOR = "rppd"
CAPACITOR = "cap_cmim"
INSTANCE = "xdut"
FORCED_NODE = "forced_bias"
SOURCE = "vforced_offset"
NETLIST_COPY = "forced.spice"
HIERARCHY_DECK = "hierarchy.sp"


@dataclass
class Place:
    """A subcircuit that holds the input pair: its input port and the bias net of the pair's bases."""
    subcircuit: str
    input: str
    bias: str


# The schematic's mixer first; the flat extracted loop has the same ports.
PLACES = (Place("mixer", "inp", "vcm_in"), Place("loop", "inp", "vcm_in"))


def bias_resistor(subcircuit, place):
    """The base node behind the input's coupling cap, and the one rppd from that base to the bias net."""
    couplings = [element for element in subcircuit.elements
                 if element.model == CAPACITOR and place.input in (node.lower() for node in element.nodes[:2])]
    if len(couplings) != 1:
        raise MeasurementError(f"subckt {subcircuit.name}: {len(couplings)} {CAPACITOR} on {place.input}, one expected")
    base = next(node for node in couplings[0].nodes[:2] if node.lower() != place.input)

    pair = {base.lower(), place.bias}
    resistors = [element for element in subcircuit.elements
                 if element.model == RESISTOR and {node.lower() for node in element.nodes[:2]} == pair]
    if len(resistors) != 1:
        raise MeasurementError(f"subckt {subcircuit.name}: {len(resistors)} {RESISTOR} between {base} and {place.bias}, "
                               "one expected")
    return base, resistors[0]


def force_offset(netlist, place, paths, offset_v):
    """Moves the bias resistor's far end to a new node and, for each instance path, adds a top-level DC source
    from that node to the bias net: offset_v in the bench's instance, 0 V in any other (the load's mixer)."""
    subcircuit = netlist.subcircuits.get(place.subcircuit)
    if subcircuit is None:
        raise MeasurementError(f"the netlist has no subckt {place.subcircuit}")
    if FORCED_NODE in subcircuit.nets():
        raise MeasurementError(f"subckt {subcircuit.name} already has a net {FORCED_NODE}")
    below = [path for path, _ in paths if path.startswith(INSTANCE + ".")]
    if len(below) != 1:
        raise MeasurementError(f"{len(below)} instances of {place.subcircuit} below {INSTANCE}, one expected")

    base, resistor = bias_resistor(subcircuit, place)
    netlist.reconnect(resistor, place.bias, FORCED_NODE)
    for number, (path, ports) in enumerate(paths, 1):
        bias = node_name(path, ports, netlist.global_nodes, place.bias)
        value = offset_v if path == below[0] else 0.0
        netlist.add(None, f"{SOURCE}{number} {path}.{FORCED_NODE} {bias} dc {value:.9g}")
    return below[0], base, resistor.name


def forced_netlist(template, folder, header, netlist_path, fin, offset_v):
    """The edited netlist's text, and where the offset went, for the one place that the bench instantiates."""
    deck = Path(folder) / HIERARCHY_DECK
    # read for its hierarchy only, so its operating point stays empty
    operating = Path(folder) / OPERATING
    operating.write_text("* read for the hierarchy\n")
    deck.write_text(fill(Path(template).read_text(), header, netlist_path, fin, 0.0, Path(template).resolve().parent,
                         operating))
    text = Path(netlist_path).read_text(errors="replace")
    hierarchy = Netlist(splice(deck))

    chosen = [place for place in PLACES
              if place.subcircuit in Netlist(text).subcircuits
              and any(path.startswith(INSTANCE + ".") for path, _ in instances(hierarchy, place.subcircuit))]
    if len(chosen) != 1:
        raise MeasurementError(f"{len(chosen)} subcircuits hold the input pair below {INSTANCE}: "
                               f"{', '.join(place.subcircuit for place in chosen) or 'none'}")
    netlist = Netlist(text)
    where = force_offset(netlist, chosen[0], instances(hierarchy, chosen[0].subcircuit), offset_v)
    return netlist.text(), where


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m espmiller.offset")
    parser.add_argument("template", type=Path)
    parser.add_argument("--offset-mv", type=float, required=True)
    try:
        arguments = parser.parse_args(argv)
    except SystemExit:
        return 1

    try:
        template = deck_template(arguments.template)
        folder = signoff_folder()
        header = input_file("SIGNOFF_HEADER")
        fin = input_frequency()
        text, (path, base, resistor) = forced_netlist(template, folder, header,
                                                      input_file("SIGNOFF_NETLIST"), fin, arguments.offset_mv / 1e3)
        copy = folder / NETLIST_COPY
        copy.write_text(text)
        print(f"# {arguments.offset_mv:g} mV in series with {path}.{resistor}, raising {path}.{base}", flush=True)
        result, offset = search(template, folder, header, copy, fin)
        if offset is None:
            raise MeasurementError("the deck printed no input_offset")
    except (MeasurementError, SearchError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"forced_offset_mv = {arguments.offset_mv:.6g}")
    report(result, offset)
    return 0


if __name__ == "__main__":
    sys.exit(main())
