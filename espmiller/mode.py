"""Return of the divider's loop opened at the quad bases, with the input pair's offset, or its tail's, forced in
sigmas of the kit's draw (SIGNOFF_SIGMAS). With the pair steered the quad passes its LO straight through."""

import math
import os
import sys

import numpy as np

from espmiller.contributions import base_sigma_v, force_base
from espmiller.measure import MeasurementError, run_ngspice
from espmiller.netlist import Netlist, node_name
from espmiller.pair import PLACES, input_base, on_base, tail_side
from espmiller.post import bench_files, print_figures, read_template
from espmiller.probes import DECK, LOG_FILE, fill, place_in_deck
from espmiller.waveform import column, read_table

NETLIST_COPY = "opened.spice"
TABLE = "loop.txt"
# The loop's own mode sits well below fout, and fout spans 22 to 30 GHz.
MODE_BAND_HZ = (0.1e9, 20e9)
FOUT_GHZ = (22, 26, 30)


def open_loop(netlist, place):
    """Each LO net's quad bases moved to a node of their own, with a 0 V source from the LO net (plus end) to it.
    Returns the (source, LO net, base node) of each side."""
    subcircuit = netlist.subcircuits[place.subcircuit]
    sides = []
    for side, net in zip("ab", place.lo):
        node, source = f"quad_{side}", f"vprobe_{side}"
        if node in subcircuit.nets() or source in subcircuit.element_names():
            raise MeasurementError(f"subckt {subcircuit.name} already has {node} or {source}")
        for element in on_base(subcircuit, net):
            netlist.reconnect(element, net, node)
        netlist.add(subcircuit, f"{source} {net} {node} 0")
        sides.append((source, net, node))
    return sides


def force_input(netlist, place, celsius, sigmas, tail=False):
    """The input pair's first side, or the tail under it, raised by sigmas of the kit's draw; the volts applied."""
    subcircuit = netlist.subcircuits[place.subcircuit]
    devices = tail_side(subcircuit, place) if tail else on_base(subcircuit, input_base(subcircuit, place.inputs[0]))
    volts = sigmas * base_sigma_v(len(devices), celsius)
    if volts:
        force_base(netlist, [element.name for element in devices], volts, within=place.subcircuit)
    return volts


def _interpolated(frequency, values, at):
    return complex(np.interp(at, frequency, values.real), np.interp(at, frequency, values.imag))


def figures(frequency, gain):
    """The largest in-phase return in the mode band and where it is, and the return at each fout."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the loop's table has fewer than 10 rising frequencies")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("the loop's table holds a value that is not finite")
    band = (frequency >= MODE_BAND_HZ[0]) & (frequency <= MODE_BAND_HZ[1])
    if not band.any() or frequency[-1] < 1e9 * FOUT_GHZ[-1]:
        raise MeasurementError("the loop's table does not span the mode band and fout")

    # A negative-feedback loop gain of -1 oscillates, so the return in phase is -T.
    in_phase = -gain[band].real
    peak = int(np.argmax(in_phase))
    values = {"mode_gain": float(in_phase[peak]), "mode_frequency_ghz": float(frequency[band][peak] / 1e9)}
    for fout in FOUT_GHZ:
        value = _interpolated(frequency, gain, fout * 1e9)
        values[f"straight_gain_{fout}g"] = abs(value)
        values[f"straight_phase_{fout}g_deg"] = math.degrees(math.atan2(-value.imag, -value.real))
    return values


def choose(netlist_text, template, folder, header, netlist_path, benches):
    placed = []
    for place in PLACES:
        netlist = Netlist(netlist_text)
        if place.subcircuit not in netlist.subcircuits:
            continue
        try:
            path, ports = place_in_deck(template, folder, header, netlist_path, benches, place)
        except MeasurementError:
            continue
        placed.append((place, netlist, path, ports))
    if len(placed) != 1:
        raise MeasurementError(f"{len(placed)} instances below the bench hold the mixer, one expected")
    return placed[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m espmiller.mode TEMPLATE", file=sys.stderr)
        return 1

    try:
        template, benches = read_template(argv[0])
        temperature, sigmas = os.environ.get("SIGNOFF_TEMP"), os.environ.get("SIGNOFF_SIGMAS")
        if temperature is None or sigmas is None:
            raise MeasurementError("SIGNOFF_TEMP and SIGNOFF_SIGMAS must be set")
        # the tail under the first side where SIGNOFF_TAIL is 1, else the pair's bases
        tail = os.environ.get("SIGNOFF_TAIL", "0")
        if tail not in ("0", "1", "0.0", "1.0"):
            raise MeasurementError(f"SIGNOFF_TAIL = {tail}: 0 or 1")
        tail = float(tail) == 1
        folder, header, netlist_path = bench_files()

        place, netlist, path, ports = choose(netlist_path.read_text(errors="replace"), template, folder, header,
                                             netlist_path, benches)
        sides = open_loop(netlist, place)
        volts = force_input(netlist, place, float(temperature), float(sigmas), tail=tail)
        copy = folder / NETLIST_COPY
        copy.write_text(netlist.text())

        values = {"{header}": header, "{netlist}": copy, "{benches}": benches}
        for side, (source, net, node) in zip("ab", sides):
            values[f"{{input_{side}}}"] = f"{path}.{node}"
            values[f"{{probe_{side}}}"] = node_name(path, ports, netlist.global_nodes, net)
            values[f"{{source_{side}}}"] = f"v.{path}.{source}"
        (folder / DECK).write_text(fill(template, values))
        run_ngspice(folder, DECK, LOG_FILE)

        table = read_table(folder / TABLE, scale="frequency")
        gain = column(table, "gain_real") + 1j * column(table, "gain_imaginary")
        result = figures(column(table, "frequency"), gain)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"mode: {error}", file=sys.stderr)
        return 1

    print(f"# {'tail under the first side' if tail else 'input pair'} forced {1e3 * volts:+.4g} mV in {path}")
    print(f"input_offset_forced_mv = {1e3 * volts:.6g}")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
