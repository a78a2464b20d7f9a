"""SPICE netlists as ngspice reads them: subcircuits, instances, hierarchical node names, and edited copies."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from espmiller.measure import MeasurementError

GROUND = {"0", "gnd"}
MAX_DEPTH = 64
# nodes of the two-terminal elements; every other letter but x is left unread
TWO_TERMINALS = set("rclvibd")

INCLUDE = re.compile(r"\s*\.inc(?:lude)?\s+(\"[^\"]*\"|'[^']*'|\S+)", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(?:^|\s)\$.*|;.*")
EQUALS = re.compile(r"\s*=\s*")


@dataclass
class Element:
    name: str
    nodes: list
    model: str   # the subcircuit of an x line, else ""
    rest: list   # model and parameters as written
    first: int   # its physical lines
    last: int

    @property
    def kind(self):
        return self.name[0].lower()

    def line(self):
        return " ".join([self.name, *self.nodes, *self.rest])


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    start: int = 0
    end: int = 0  # the .ends line

    def nets(self):
        found = {port.lower() for port in self.ports}
        for element in self.elements:
            found.update(node.lower() for node in element.nodes)
        return found

    def element_names(self):
        return {element.name.lower() for element in self.elements}


def _logical_lines(lines):
    """(first, last, text) of each statement, continuations joined and comments dropped."""
    statements = []
    for number, raw in enumerate(lines):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = INLINE_COMMENT.sub("", line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not statements:
                raise MeasurementError(f"netlist line {number + 1}: a continuation with nothing to continue")
            first, _, text = statements[-1]
            statements[-1] = (first, number, text + " " + line[1:])
        else:
            statements.append((number, number, line))
    return [(first, last, EQUALS.sub("=", text)) for first, last, text in statements]


def _element(first, last, text):
    words = text.split()
    name = words[0]
    if name[0].lower() == "x":
        head = re.split(r"\sparams:", text, maxsplit=1, flags=re.IGNORECASE)[0].split()
        parameters = [index for index, word in enumerate(head) if "=" in word]
        head = head[:parameters[0]] if parameters else head
        if len(head) < 2:
            raise MeasurementError(f"line {first + 1}: an instance without a subcircuit: {text}")
        nodes = head[1:-1]
        return Element(name, nodes, head[-1].lower(), words[len(head) - 1:], first, last)
    if name[0].lower() in TWO_TERMINALS:
        if len(words) < 3:
            raise MeasurementError(f"line {first + 1}: {name} needs two nodes: {text}")
        return Element(name, words[1:3], "", words[3:], first, last)
    return Element(name, [], "", words[1:], first, last)


class Netlist:
    """One netlist's text, read, with edits that keep every untouched line as written."""

    def __init__(self, text):
        self.lines = text.splitlines()
        self.subcircuits = {}
        self.top = []
        self.global_nodes = set()
        self._replaced = {}
        self._added = {}
        self._end = len(self.lines)
        self._parse()

    def _parse(self):
        open_definitions = []
        in_control = False
        for first, last, text in _logical_lines(self.lines):
            card = text.split()[0].lower()
            if in_control:
                in_control = card != ".endc"
            elif card == ".control":
                in_control = True
            elif card == ".subckt":
                words = re.split(r"\sparams:", text, maxsplit=1, flags=re.IGNORECASE)[0].split()
                words = [word for word in words if "=" not in word]
                if len(words) < 2:
                    raise MeasurementError(f"line {first + 1}: a .subckt line without a name")
                open_definitions.append(Subcircuit(words[1].lower(), words[2:], start=first))
            elif card == ".ends":
                if not open_definitions:
                    raise MeasurementError(f"line {first + 1}: .ends without .subckt")
                definition = open_definitions.pop()
                definition.end = first
                # ngspice keeps a subcircuit's first definition
                self.subcircuits.setdefault(definition.name, definition)
            elif card == ".end" and not open_definitions:
                self._end = min(self._end, first)
            elif card == ".global":
                self.global_nodes.update(node.lower() for node in text.split()[1:])
            elif not card.startswith("."):
                element = _element(first, last, text)
                (open_definitions[-1].elements if open_definitions else self.top).append(element)
        if open_definitions:
            raise MeasurementError(f".subckt {open_definitions[-1].name} has no .ends")

    def reconnect(self, element, old, new):
        """Moves the element's terminal on node old to node new."""
        matches = [index for index, node in enumerate(element.nodes) if node.lower() == old.lower()]
        if len(matches) != 1:
            raise MeasurementError(f"{element.name} has {len(matches)} terminals on {old}: {element.line()}")
        element.nodes[matches[0]] = new
        self._replaced[element.first] = (element.last, element.line())

    def replace(self, element, line):
        """The element's statement written anew."""
        self._replaced[element.first] = (element.last, line)

    def add(self, subcircuit, line):
        """A line before the subcircuit's .ends, or at the top level for None (before any .end)."""
        where = subcircuit.end if subcircuit is not None else self._end
        self._added.setdefault(where, []).append(line)

    def text(self):
        out = []
        skip_to = -1
        for number in range(len(self.lines) + 1):
            out.extend(self._added.get(number, []))
            if number == len(self.lines) or number <= skip_to:
                continue
            if number in self._replaced:
                skip_to, line = self._replaced[number]
                out.append(line)
            else:
                out.append(self.lines[number])
        return "\n".join(out) + "\n"


def _find(name, folders):
    path = Path(name)
    candidates = [path] if path.is_absolute() else [Path(folder) / path for folder in folders]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    raise MeasurementError(f"included file {name} is in none of {', '.join(map(str, folders))}")


def splice(path, seen=None):
    """A deck with its .include files spliced in, each file once, each found beside the file that includes it."""
    seen = set() if seen is None else seen
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())

    text = []
    for line in path.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if match:
            name = os.path.expanduser(os.path.expandvars(match[1].strip("\"'")))
            line = splice(_find(name, [path.parent]), seen)
        text.append(line)
    return "\n".join(text)


def instances(netlist, name):
    """(path, {port: node}) of every instance of subcircuit name reached from the top level, with ngspice's
    flattened node names."""
    name = name.lower()
    found = []

    def expand(elements, path, ports, depth):
        if depth > MAX_DEPTH:
            raise MeasurementError(f"subcircuits nest deeper than {MAX_DEPTH} levels at {path}")
        for element in elements:
            if element.kind != "x" or element.model not in netlist.subcircuits:
                continue
            full = f"{path}.{element.name}".lower() if path else element.name.lower()
            definition = netlist.subcircuits[element.model]
            if len(element.nodes) != len(definition.ports):
                raise MeasurementError(
                    f"{full}: {len(element.nodes)} nodes for {element.model}'s {len(definition.ports)} ports")
            inner = {port.lower(): node_name(path, ports, netlist.global_nodes, node)
                     for port, node in zip(definition.ports, element.nodes)}
            if element.model == name:
                found.append((full, inner))
            expand(definition.elements, full, inner, depth + 1)

    expand(netlist.top, "", {}, 0)
    return found


def node_name(path, ports, global_nodes, node):
    """The flattened name of a subcircuit's node."""
    node = node.lower()
    if node in GROUND:
        return "0"
    if node in global_nodes:
        return node
    if node in ports:
        return ports[node]
    return f"{path}.{node}" if path else node
