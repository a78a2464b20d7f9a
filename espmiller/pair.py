"""The mixer's input pair and quad bases in a netlist, schematic or extracted."""

from dataclasses import dataclass

from espmiller.measure import MeasurementError
from espmiller.netlist import Netlist, instances, splice

NPN = "npn13g2"
CAPACITOR = "cap_cmim"
INSTANCE = "xdut"


@dataclass
class Place:
    """A subcircuit that holds the mixer: its RF input ports and the quad's two LO base nets."""
    subcircuit: str
    inputs: tuple
    lo: tuple


# The schematic's mixer first; the flat extracted loop holds the same nets under the loop's names.
PLACES = (Place("mixer", ("inp", "inn"), ("qp", "qn")),
          Place("loop", ("inp", "inn"), ("xmixer_qp", "xmixer_qn")))


def input_base(subcircuit, port):
    """The base net of one side of the input pair, behind the input's coupling cap."""
    couplings = [element for element in subcircuit.elements
                 if element.model == CAPACITOR and port in (node.lower() for node in element.nodes[:2])]
    if len(couplings) != 1:
        raise MeasurementError(f"subckt {subcircuit.name}: {len(couplings)} {CAPACITOR} on {port}, one expected")
    return next(node for node in couplings[0].nodes[:2] if node.lower() != port)


def on_base(subcircuit, net):
    """The npn13G2 whose base is on net, or behind a voltage source from net (a forced offset's)."""
    nets = {net.lower()}
    for element in subcircuit.elements:
        ends = {node.lower() for node in element.nodes[:2]}
        if element.kind == "v" and net.lower() in ends:
            nets |= ends
    found = [element for element in subcircuit.elements
             if element.model == NPN and element.nodes[1].lower() in nets]
    if not found:
        raise MeasurementError(f"subckt {subcircuit.name}: no npn13G2 has its base on {net}")
    return found


def input_sides(subcircuit, place):
    """The input pair's devices on each side, as many unit instances as are drawn."""
    return [on_base(subcircuit, input_base(subcircuit, port)) for port in place.inputs]


def tail_side(subcircuit, place):
    """The tail devices under the input pair's first side: the npn13G2 whose collector is that side's emitter."""
    emitters = {element.nodes[2].lower() for element in input_sides(subcircuit, place)[0]}
    found = [element for element in subcircuit.elements
             if element.model == NPN and element.nodes[0].lower() in emitters]
    if not found:
        raise MeasurementError(f"subckt {subcircuit.name}: no npn13G2 has its collector on {', '.join(sorted(emitters))}")
    return found


def placed(netlist_text, deck):
    """The one place that the netlist defines and the deck instantiates below INSTANCE: the place and its
    instance path."""
    hierarchy = Netlist(splice(deck))
    found = []
    for place in PLACES:
        if place.subcircuit not in Netlist(netlist_text).subcircuits:
            continue
        paths = [path for path, _ in instances(hierarchy, place.subcircuit)
                 if path == INSTANCE or path.startswith(INSTANCE + ".")]
        found.extend((place, path) for path in paths)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} instances below {INSTANCE} hold the mixer, one expected")
    return found[0]


def collector_currents(netlist_text, deck):
    """ngspice expressions for the summed collector current of each side of the input pair."""
    place, path = placed(netlist_text, deck)
    subcircuit = Netlist(netlist_text).subcircuits[place.subcircuit]
    return tuple(" + ".join(f"@q.{path}.{element.name.lower()}.q{NPN}[ic]" for element in side)
                 for side in input_sides(subcircuit, place))
