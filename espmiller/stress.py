"""Worst npn13G2 collector-emitter and base-collector voltages over a flattened netlist."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from espmiller.measure import MeasurementError, check_log
from espmiller.post import signoff_folder
from espmiller.waveform import read_raw

TRANSISTOR = "npn13g2"
TRANSISTOR_PORTS = 4
GROUND = {"0", "gnd"}
MAX_DEPTH = 64

INCLUDE = re.compile(r"\s*\.inc(?:lude)?\s+(\"[^\"]*\"|'[^']*'|\S+)", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(?:^|\s)\$.*|;.*")
EQUALS = re.compile(r"\s*=\s*")


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = INLINE_COMMENT.sub("", line).strip()
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"netlist line {number}: a continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    return [EQUALS.sub("=", line.lower()) for line in lines]


def _connections(line):
    """Name and nodes (with the subcircuit name last) of an instance or .subckt line, parameters dropped."""
    head = re.split(r"\sparams:", line, maxsplit=1)[0]
    if "=" in head:
        # the word just before the first '=' is a parameter's name
        head = head[:head.index("=")].rsplit(None, 1)[0]
    return head.split()


def npn_terminals(spice_text):
    """(device path, collector, base, emitter) of every npn13G2 reached from the top level, with ngspice's
    hierarchical node names."""
    definitions = {}
    top = []
    global_nodes = set()
    open_definitions = []
    in_control = False

    for line in _logical_lines(spice_text):
        card = line.split()[0]
        if in_control:
            in_control = card != ".endc"
        elif card == ".control":
            in_control = True
        elif card == ".subckt":
            words = _connections(line)
            if len(words) < 2:
                raise MeasurementError(f"a .subckt line without a name: {line}")
            open_definitions.append((words[1], words[2:], []))
        elif card == ".ends":
            if not open_definitions:
                raise MeasurementError(f".ends without .subckt: {line}")
            name, ports, body = open_definitions.pop()
            # ngspice keeps a subcircuit's first definition
            definitions.setdefault(name, (ports, body))
        elif card == ".global":
            global_nodes.update(line.split()[1:])
        elif card.startswith("x"):
            words = _connections(line)
            if len(words) < 2:
                raise MeasurementError(f"an instance without a subcircuit: {line}")
            (open_definitions[-1][2] if open_definitions else top).append((words[0], words[1:-1], words[-1]))
    if open_definitions:
        raise MeasurementError(f".subckt {open_definitions[-1][0]} has no .ends")

    devices = []

    def expand(instances, path, ports, depth):
        if depth > MAX_DEPTH:
            raise MeasurementError(f"subcircuits nest deeper than {MAX_DEPTH} levels at {path}")

        def node(name):
            if name in GROUND:
                return "0"
            if name in global_nodes:
                return name
            if name in ports:
                return ports[name]
            return f"{path}.{name}" if path else name

        for name, nodes, subcircuit in instances:
            full = f"{path}.{name}" if path else name
            if subcircuit == TRANSISTOR:
                if len(nodes) != TRANSISTOR_PORTS:
                    raise MeasurementError(f"{full}: npn13G2 takes c b e bn, got {len(nodes)} nodes")
                devices.append((full, *(node(terminal) for terminal in nodes[:3])))
            elif subcircuit in definitions:
                names, body = definitions[subcircuit]
                if len(nodes) != len(names):
                    raise MeasurementError(f"{full}: {len(nodes)} nodes for {subcircuit}'s {len(names)} ports")
                expand(body, full, dict(zip(names, map(node, nodes))), depth + 1)

    expand(top, "", {}, 0)
    return devices


def _voltage(waveforms, node, device):
    if node == "0":
        return None
    for key in (node, f"v({node})"):
        if key in waveforms:
            return np.asarray(waveforms[key], dtype=float)
    raise MeasurementError(f"node {node} of {device} is not in the waveforms")


def worst(devices, waveforms, time_window=None):
    """Largest instantaneous v(c)-v(e) and v(b)-v(c) over all devices, and the devices that reach them."""
    if not devices:
        raise MeasurementError("no npn13G2 to check")
    selected = slice(None)
    if time_window is not None:
        if "time" not in waveforms:
            raise MeasurementError("a time window needs a time vector")
        time = np.asarray(waveforms["time"], dtype=float)
        selected = (time >= time_window[0]) & (time <= time_window[1])
        if not selected.any():
            raise MeasurementError(f"no samples in the window {time_window[0]:.6g} s to {time_window[1]:.6g} s")

    vce, vbc = [], []
    for device, collector, base, emitter in devices:
        levels = [_voltage(waveforms, node, device) for node in (collector, base, emitter)]
        sizes = {level.size for level in levels if level is not None}
        if len(sizes) > 1:
            raise MeasurementError(f"{device}: its node vectors differ in length")
        length = sizes.pop() if sizes else 1
        # A grounded terminal reads zero.
        c, b, e = (np.zeros(length) if level is None else level for level in levels)
        if time_window is not None and length != selected.size:
            raise MeasurementError(f"{device}: its node vectors and the time vector differ in length")
        vce.append((float(np.max((c - e)[selected])), device))
        vbc.append((float(np.max((b - c)[selected])), device))

    # highest first, ties by name so the order of the list does not matter
    vce_max, vce_device = min(vce, key=lambda entry: (-entry[0], entry[1]))
    vbc_max, vbc_device = min(vbc, key=lambda entry: (-entry[0], entry[1]))
    return {"vce_max_v": vce_max, "vce_device": vce_device, "vbc_max_v": vbc_max, "vbc_device": vbc_device}


def _find(name, folders):
    path = Path(name)
    if path.is_absolute():
        candidates = [path]
    else:
        candidates = [Path(folder) / path for folder in folders]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    raise MeasurementError(f"included file {name} is in none of {', '.join(map(str, folders))}")


def read_netlist(path, folders=(), seen=None, titled=False):
    """A netlist file with its .include files spliced in, each file once; a titled deck loses its first line."""
    seen = set() if seen is None else seen
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())

    lines = path.read_text(errors="replace").splitlines()[1 if titled else 0:]
    text = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            name = os.path.expanduser(os.path.expandvars(match[1].strip("\"'")))
            line = read_netlist(_find(name, [path.parent, *folders]), folders, seen)
        text.append(line)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m espmiller.stress")
    parser.add_argument("--instance", help="only the npn13G2 below this instance path, such as xdut")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit:
        return 1

    try:
        folder = signoff_folder()
        log = folder / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: no such file")
        check_log(log.read_text(errors="replace"))

        decks = sorted(folder.glob("*.sp"))
        if not decks:
            raise MeasurementError(f"{folder}: no deck (*.sp)")
        folders = [Path.cwd(), folder]
        seen = set()
        text = [read_netlist(folder / "cells.spice", folders, seen)]
        text += [read_netlist(deck, folders, seen, titled=True) for deck in decks]
        devices = npn_terminals("\n".join(text))

        if arguments.instance:
            prefix = arguments.instance.lower() + "."
            devices = [device for device in devices if device[0].startswith(prefix)]
            if not devices:
                raise MeasurementError(f"no npn13G2 below {arguments.instance}")
        result = worst(devices, read_raw(folder / "stress.raw"))
    except (MeasurementError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"vce_max_v = {result['vce_max_v']:.6g}")
    print(f"vbc_max_v = {result['vbc_max_v']:.6g}")
    print(f"# worst vce: {result['vce_device']}; worst vbc: {result['vbc_device']}; {len(devices)} npn13G2 checked")
    return 0


if __name__ == "__main__":
    sys.exit(main())
