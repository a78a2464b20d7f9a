"""Sensitivity search with one device group's mismatch forced in a copy of the netlist, in sigmas of the kit's
draw. SIGNOFF_GROUP numbers the group in GROUPS (the header takes numbers only) and SIGNOFF_SIGMAS the force."""

import fnmatch
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from espmiller.measure import MeasurementError
from espmiller.netlist import Netlist
from espmiller.pair import NPN, PLACES, input_sides, tail_side
from espmiller.post import input_file, input_frequency, signoff_folder
from espmiller.search import SearchError
from espmiller.sensitivity import operating_offset, report, search

NETLIST_COPY = "forced.spice"
RESISTORS = ("rppd", "rsil")
BOLTZMANN_OVER_CHARGE = 8.617333e-5
CALIBRATION_STEPS = 4
CALIBRATION_TOLERANCE = 0.03
# the kit's npn13G2 draws agauss(1, 0.1) of area per instance
AREA_SIGMA = 0.1


@dataclass
class Base:
    """One side of a pair, given by instance-name patterns; a source in series with each base."""
    devices: tuple


@dataclass
class InputPair:
    """The input pair's first side, found behind the input's coupling cap whatever its units are named."""


@dataclass
class TailPair:
    """The tail source under the input pair's first side, against the other side's."""


@dataclass
class Resistor:
    """One resistor of a pair, given by its two nodes; sigma_pct is one resistor's own."""
    nodes: tuple
    sigma_pct: float


# Names are those of the extracted loop, which flattens mixer, tia and shifter. Resistor sigmas are the
# spread of 40 seeds of the kit's mismatch library at each resistor's size, at 27 C.
GROUPS = {
    "input_pair": InputPair(),
    "quad_left": Base(("xmixer_xq3*",)),
    "quad_right": Base(("xmixer_xq5*",)),
    "tia_pair": Base(("xtia_xqa*",)),
    "follower_one": Base(("xshifter_xq1p*",)),
    "follower_two": Base(("xshifter_xq2p*",)),
    "mixer_tail": TailPair(),
    "mixer_loads": Resistor(("vcc", "mixp"), 0.55),
    "tia_loads": Resistor(("vcc", "tiap"), 0.41),
    "feedback": Resistor(("tiap", "mixn"), 0.53),
}


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def base_sigma_v(count, celsius, pair=True):
    """One sigma of VBE difference between the two sides of a pair of count unit instances a side, or of one
    side's mean VBE where pair is False."""
    single = thermal_voltage(celsius) * AREA_SIGMA / math.sqrt(count)
    return single * math.sqrt(2) if pair else single


def parse_case(group, sigmas):
    """The group's name and the force in sigmas, from the two settings as written."""
    try:
        number = int(float(group))
        force = float(sigmas)
    except (TypeError, ValueError):
        raise MeasurementError(f"group {group!r} and sigmas {sigmas!r} must be numbers") from None
    if not 0 <= number < len(GROUPS) or number != float(group):
        raise MeasurementError(f"group {group!r} is not a whole number from 0 to {len(GROUPS) - 1}")
    return list(GROUPS)[number], force


def matching(netlist, patterns, model, within=None):
    subcircuits = [netlist.subcircuits[within]] if within else netlist.subcircuits.values()
    found = [(subcircuit, element) for subcircuit in subcircuits for element in subcircuit.elements
             if any(fnmatch.fnmatch(element.name.lower(), pattern.lower()) for pattern in patterns)]
    if not found:
        raise MeasurementError(f"no instance matches {', '.join(patterns)}")
    wrong = [element.name for _, element in found if element.model != model]
    if wrong:
        raise MeasurementError(f"{', '.join(wrong)} match {', '.join(patterns)} but are not {model}")
    return found


def force_base(netlist, patterns, volts, within=None):
    """A DC source in series with the base of every matching npn13G2, raising each base by volts."""
    found = matching(netlist, patterns, NPN, within)
    for number, (subcircuit, element) in enumerate(found, 1):
        node = f"forced_base{number}"
        if node in subcircuit.nets():
            raise MeasurementError(f"subckt {subcircuit.name} already has a net {node}")
        base = element.nodes[1]
        netlist.reconnect(element, base, node)
        netlist.add(subcircuit, f"vforced_base{number} {node} {base} dc {volts:.9g}")
    return [element.name for _, element in found]


def scale_resistor(netlist, nodes, factor):
    """The one rppd or rsil between the two nodes, its resistance times factor by its multiplier m."""
    wanted = {node.lower() for node in nodes}
    found = [(subcircuit, element) for subcircuit in netlist.subcircuits.values() for element in subcircuit.elements
             if element.model in RESISTORS and {node.lower() for node in element.nodes[:2]} == wanted]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} resistors between {' and '.join(nodes)}, one expected")
    _, element = found[0]
    parameters = [word for word in element.rest[1:] if not word.lower().startswith("m=")]
    given = [word for word in element.rest[1:] if word.lower().startswith("m=")]
    multiplier = float(given[0].split("=", 1)[1]) if given else 1.0
    line = " ".join([element.name, *element.nodes, element.rest[0], *parameters, f"m={multiplier / factor:.9g}"])
    netlist.replace(element, line)
    return element.name


def input_side(netlist, tail=False):
    """The subcircuit that holds the input pair, and the devices of its first side or of the tail under it."""
    for place in PLACES:
        subcircuit = netlist.subcircuits.get(place.subcircuit)
        if subcircuit is None:
            continue
        try:
            devices = tail_side(subcircuit, place) if tail else input_sides(subcircuit, place)[0]
        except MeasurementError:
            continue
        return subcircuit, devices
    where = " over its own tail" if tail else ""
    raise MeasurementError(f"no subcircuit holds the input pair behind its coupling caps{where}")


def force_side(netlist, name, volts):
    """The input pair's first side, or the tail under it, raised by volts; a line that says so."""
    subcircuit, devices = input_side(netlist, tail=isinstance(GROUPS[name], TailPair))
    force_base(netlist, [element.name for element in devices], volts, within=subcircuit.name)
    return f"{name}: {1e3 * volts:+.4g} mV at the bases of {', '.join(element.name for element in devices)}"


def force(netlist, name, sigmas, celsius):
    """The netlist edited for one group and force, and a line that says what was forced."""
    group = GROUPS[name]
    if isinstance(group, (InputPair, TailPair)):
        _, devices = input_side(netlist, tail=isinstance(group, TailPair))
        return force_side(netlist, name, sigmas * base_sigma_v(len(devices), celsius))
    if isinstance(group, Base):
        count = len(matching(netlist, group.devices, NPN))
        volts = sigmas * base_sigma_v(count, celsius)
        devices = force_base(netlist, group.devices, volts)
        return f"{name}: {1e3 * volts:+.4g} mV at the bases of {', '.join(devices)}"
    relative = sigmas * group.sigma_pct * math.sqrt(2) / 100
    resistor = scale_resistor(netlist, group.nodes, 1 + relative)
    return f"{name}: {resistor} times {1 + relative:.6g}"


def calibrate(printed_at, target_v, first_v):
    """The base force at which printed_at(volts), the printed offset, comes within CALIBRATION_TOLERANCE of
    target_v, by secant steps from 0 and first_v."""
    points = [(0.0, printed_at(0.0)), (first_v, printed_at(first_v))]
    for _ in range(CALIBRATION_STEPS):
        (volts_one, printed_one), (volts_two, printed_two) = points[-2:]
        if abs(printed_two - target_v) <= CALIBRATION_TOLERANCE * abs(target_v):
            return volts_two, printed_two
        if printed_two == printed_one:
            raise MeasurementError(f"the printed offset does not move between {1e3 * volts_one:.4g} and "
                                   f"{1e3 * volts_two:.4g} mV of force")
        volts = volts_two + (target_v - printed_two) * (volts_two - volts_one) / (printed_two - printed_one)
        points.append((volts, printed_at(volts)))
    volts, printed = points[-1]
    if abs(printed - target_v) > CALIBRATION_TOLERANCE * abs(target_v):
        raise MeasurementError(f"the printed offset reached {1e3 * printed:.4g} mV, not {1e3 * target_v:.4g} mV, "
                               f"in {CALIBRATION_STEPS} steps")
    return volts, printed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m espmiller.contributions TEMPLATE [OFFSET_TEMPLATE]", file=sys.stderr)
        return 1

    try:
        template = Path(argv[0])
        templates = [Path(name) for name in argv]
        missing = [str(name) for name in templates if not name.is_file()]
        if missing:
            raise MeasurementError(f"{', '.join(missing)}: no such deck template")
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise MeasurementError("SIGNOFF_TEMP is not set")
        folder = signoff_folder()
        header, fin = input_file("SIGNOFF_HEADER"), input_frequency()
        text = input_file("SIGNOFF_NETLIST").read_text(errors="replace")
        copy = folder / NETLIST_COPY
        target = os.environ.get("SIGNOFF_PRINTED_MV")
        name, sigmas = parse_case(os.environ.get("SIGNOFF_GROUP"), os.environ.get("SIGNOFF_SIGMAS", "0" if target else None))

        if target is None:
            netlist = Netlist(text)
            said = force(netlist, name, sigmas, float(temperature))
            copy.write_text(netlist.text())
        else:
            # The force is set where the printed offset, VT ln(I1/I2) at the operating point, reads the target.
            if len(templates) != 2 or not isinstance(GROUPS[name], (InputPair, TailPair)):
                raise MeasurementError("a printed-offset target needs the input pair or the tail and an offset template")
            count = len(input_side(Netlist(text), tail=isinstance(GROUPS[name], TailPair))[1])

            def printed_at(volts):
                netlist = Netlist(text)
                force_side(netlist, name, volts)
                copy.write_text(netlist.text())
                place = folder / f"calibration{len(list(folder.glob('calibration*'))) + 1}"
                place.mkdir(parents=True, exist_ok=True)
                return operating_offset(templates[1], place, header, copy, fin)

            target_v = float(target) / 1e3
            first = math.copysign(3 * base_sigma_v(count, float(temperature)), target_v)
            volts, printed = calibrate(printed_at, target_v, first)
            netlist = Netlist(text)
            said = force_side(netlist, name, volts) + f", printing {1e3 * printed:+.4g} mV"
            copy.write_text(netlist.text())

        print(f"# {said}", flush=True)
        result, offset = search(template, folder, header, copy, fin)
    except (MeasurementError, SearchError, OSError, ValueError) as error:
        print(f"contributions: {error}", file=sys.stderr)
        return 1

    report(result, offset)
    return 0


if __name__ == "__main__":
    sys.exit(main())
