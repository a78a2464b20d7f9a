"""Block benches of the model: DC transfer, conversion at fin, loop transimpedance and output noise."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from espmiller.measure import MeasurementError, run_ngspice
from espmiller.netlist import Netlist
from espmiller.waveform import column, read_table

CELL_FOLDER = Path("build/cells")
CELLS = ("mixer", "tia", "shifter")
PREFIX = "model_"
COUPLING = "cap_cmim"
HOLD = "vhold"
QUAD_PORTS = ("lop", "lon")
COUPLING_PORTS = ("inp", "inn") + QUAD_PORTS
PORT_PLUS, PORT_MINUS = "outp", "outn"
DEVICE = "npn13g2"
SENSE = "vsense"
PAIR_SENSE = "vpair"

SWITCHED_V = 0.5
SPAN_V = 0.3
STEP_V = 0.005
# where both tanh fits are taken; beyond it the pair's emitters and the TIA's range bend the curve
FIT_SPAN_V = 0.2
# conversion amplitudes, open-circuit differential at the driver
AMPLITUDES_MVPP = (40.0, 80.0, 160.0, 320.0)
# differential current amplitudes into the quad's collectors, up to about the input pair's full current
RETURN_AMPLITUDES_A = (0.3e-3, 0.7e-3, 1.2e-3, 2.0e-3)
# cycles of the measured tone before and in the window; C_lo R_q settles in about four output cycles
SETTLE_CYCLES = 10
MEASURED_CYCLES = 6
TURN_ON = 10e-12
NOISE_STATES = ("balanced", "held_plus", "held_minus")

SWEEP = "v-sweep"
DECK = "deck.sp"
LOG = "run.log"


@dataclass
class Transfer:
    """i = current tanh(v / (2 thermal_voltage)) + offset, in A and V."""
    current: float
    thermal_voltage: float
    offset: float
    rms_error: float

    def __call__(self, voltage):
        return self.current * np.tanh(np.asarray(voltage) / (2 * self.thermal_voltage)) + self.offset


@dataclass
class Blocks:
    """What the block benches measured at one corner and one input frequency."""
    fin: float
    quad: Transfer
    quad_transconductance: tuple   # (frequency, complex A/V), the quad's, collectors held
    pair: Transfer
    pair_transconductance: tuple   # (frequency, complex A/V), the input pair's, at its bases
    conversion: list               # (vin_pp V, amplitude of the pair's current at fin A)
    frequency: np.ndarray
    quad_impedance: np.ndarray     # V at the quad's bases per A into its collectors, complex
    output_impedance: np.ndarray   # V at the output, into the load, per A into the quad's collectors
    buffer_gain: np.ndarray        # |output / middle|
    returns: list                  # (A, V_q / I, V_out / I) at f_out
    noise: dict                    # state: (frequency, V^2/Hz at the output)


def renamed(text, cell):
    """A cell's netlist with its subcircuit named PREFIX + cell."""
    netlist = Netlist(text)
    if cell not in netlist.subcircuits:
        raise MeasurementError(f"the {cell} netlist has no .subckt {cell}")
    lines = text.splitlines()
    start = netlist.subcircuits[cell].start
    words = lines[start].split()
    if len(words) < 2 or words[1].lower() != cell:
        raise MeasurementError(f"the {cell} netlist's .subckt line is continued or unusual: {lines[start]}")
    words[1] = PREFIX + cell
    lines[start] = " ".join(words)
    return "\n".join(lines) + "\n"


def coupling_caps(subcircuit):
    """The cap_cmim on the mixer's RF and LO ports; the cap between the tail halves is none of them."""
    caps = [element for element in subcircuit.elements if element.kind == "x" and element.model == COUPLING
            and any(node.lower() in COUPLING_PORTS for node in element.nodes[:2])]
    if len(caps) != 4:
        raise MeasurementError(f"subckt {subcircuit.name}: {len(caps)} {COUPLING}, the four coupling caps expected")
    return caps


def tail_caps(subcircuit):
    """The cap_cmim between the input pair's two emitters, where the tail is split."""
    emitters = {element.nodes[2].lower() for element in subcircuit.elements
                if element.kind == "x" and element.model == DEVICE and element.nodes[1].lower() in input_bases(subcircuit)}
    return [element for element in subcircuit.elements if element.kind == "x" and element.model == COUPLING
            and {node.lower() for node in element.nodes[:2]} <= emitters]


def input_bases(subcircuit):
    """The input pair's base nets, as the input coupling caps reach them from inp and inn."""
    bases = set()
    for cap in coupling_caps(subcircuit):
        ends = [node.lower() for node in cap.nodes[:2]]
        if ends[0] in ("inp", "inn") or ends[1] in ("inp", "inn"):
            bases |= {node for node in ends if node not in ("inp", "inn")}
    return bases


def quad_bases(subcircuit):
    """The quad's base nets, as the LO coupling caps reach them from lop and lon."""
    bases = []
    for port in QUAD_PORTS:
        found = [element for element in coupling_caps(subcircuit)
                 if port in [node.lower() for node in element.nodes]]
        if len(found) != 1:
            raise MeasurementError(f"subckt {subcircuit.name}: {len(found)} coupling caps on {port}, one expected")
        bases.append(next(node for node in found[0].nodes if node.lower() != port))
    return bases


def sense_mixer(netlist, subcircuit):
    """0 V sources in the collectors of the quad (vsensep, vsensen: the quad's own current, not its load
    resistor's) and of the input pair (vpairp, vpairn: plus on the quad's emitter fed by vsensep's devices)."""
    plus_base, _ = quad_bases(subcircuit)
    bases = {base.lower() for base in quad_bases(subcircuit)}
    devices = [element for element in subcircuit.elements if element.kind == "x" and element.model == DEVICE]
    quad = [element for element in devices if element.nodes[1].lower() in bases]
    emitters = {element.nodes[2].lower() for element in quad}
    pair = [element for element in devices if element.nodes[0].lower() in emitters]
    sides = [sum(element.nodes[0].lower() == emitter for element in pair) for emitter in sorted(emitters)]
    if len(quad) != 4 or len(emitters) != 2 or len(set(sides)) != 1 or not all(sides):
        raise MeasurementError(f"subckt {subcircuit.name}: {len(quad)} quad devices on {len(emitters)} emitter nets "
                               f"and input devices {sides} a side, four, two and an equal number expected")
    plus_emitter = [element.nodes[2].lower() for element in quad
                    if element.nodes[0].lower() == PORT_PLUS and element.nodes[1].lower() == plus_base.lower()]
    if len(plus_emitter) != 1:
        raise MeasurementError(f"subckt {subcircuit.name}: no single quad device from {plus_base} to {PORT_PLUS}")
    for element in quad:
        side = {PORT_PLUS: "p", PORT_MINUS: "n"}.get(element.nodes[0].lower())
        if side is None:
            raise MeasurementError(f"subckt {subcircuit.name}: quad device {element.name} has its collector on "
                                   f"{element.nodes[0]}")
        netlist.reconnect(element, element.nodes[0], f"quad_collector_{side}")
    for element in pair:
        side = "p" if element.nodes[0].lower() == plus_emitter[0] else "n"
        netlist.reconnect(element, element.nodes[0], f"pair_collector_{side}")
    for side, output in zip("pn", (PORT_PLUS, PORT_MINUS)):
        netlist.add(subcircuit, f"{SENSE}{side} {output} quad_collector_{side} dc 0")
    emitter_minus = (emitters - {plus_emitter[0]}).pop()
    for side, emitter in zip("pn", (plus_emitter[0], emitter_minus)):
        netlist.add(subcircuit, f"{PAIR_SENSE}{side} {emitter} pair_collector_{side} dc 0")


def mixer_copy(text, state, hold=0.0):
    """balanced: as drawn; coupled: each coupling cap a 0 V source, and the cap between the tail halves too, so
    that the pair steers at DC as it does at RF; held: the quad's bases held hold V apart. Every state senses the
    quad's and the input pair's collector currents."""
    netlist = Netlist(renamed(text, "mixer"))
    subcircuit = netlist.subcircuits[PREFIX + "mixer"]
    sense_mixer(netlist, subcircuit)
    if state == "coupled":
        for cap in coupling_caps(subcircuit) + tail_caps(subcircuit):
            netlist.replace(cap, f"v{cap.name} {cap.nodes[0]} {cap.nodes[1]} dc 0")
    elif state == "held":
        if HOLD in subcircuit.element_names():
            raise MeasurementError(f"subckt {subcircuit.name} already has {HOLD}")
        plus, minus = quad_bases(subcircuit)
        netlist.add(subcircuit, f"{HOLD} {plus} {minus} dc {hold:g}")
    elif state != "balanced":
        raise MeasurementError(f"no mixer state {state!r}")
    return netlist.text()


def cell_copies(state, hold=0.0, folder=CELL_FOLDER):
    """The loop's cells from their schematics, with wire loads, under names of their own."""
    texts = []
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file; make cells builds it")
        text = path.read_text(errors="replace")
        texts.append(mixer_copy(text, state, hold) if cell == "mixer" else renamed(text, cell))
    return "".join(texts)


def fill(template, values):
    for name, value in values.items():
        key = "{" + name + "}"
        if key not in template:
            raise MeasurementError(f"the deck template lacks {key}")
        template = template.replace(key, str(value))
    return template


def simulate(folder, template, values, cells):
    """Writes the cell copies and the deck into folder, runs ngspice there, and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / DECK).write_text(fill(template, {**values, "cells": folder.resolve() / "cells.spice"}))
    return run_ngspice(folder, DECK, LOG)


def fit_tanh(voltage, current, span=FIT_SPAN_V):
    """Least-squares tanh over |v| <= span: the thermal voltage by a fine scan, current and offset linear."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    inside = np.abs(voltage) <= span
    if inside.sum() < 10:
        raise MeasurementError(f"{inside.sum()} points within {span} V, at least 10 needed")
    voltage, current = voltage[inside], current[inside]

    def error_at(thermal):
        basis = np.column_stack([np.tanh(voltage / (2 * thermal)), np.ones_like(voltage)])
        solution, *_ = np.linalg.lstsq(basis, current, rcond=None)
        return float(np.sqrt(np.mean((basis @ solution - current) ** 2))), thermal, solution

    # coarse, then fine about the best
    best = min((error_at(thermal) for thermal in np.arange(5e-3, 0.2, 1e-3)), key=lambda found: found[0])
    best = min((error_at(thermal) for thermal in np.arange(best[1] - 1e-3, best[1] + 1e-3, 1e-5) if thermal > 0),
               key=lambda found: found[0])
    error, thermal, (scale, offset) = best
    if scale <= 0:
        raise MeasurementError(f"the transfer falls with its drive (current {scale:.4g} A)")
    if thermal < 6e-3 or thermal > 0.19:
        raise MeasurementError(f"the fitted thermal voltage {thermal * 1e3:.4g} mV lies at the end of its scan")
    return Transfer(float(scale), float(thermal), float(offset), error)


def component(time, values, frequency, cycles):
    """Complex amplitude at frequency over the last whole cycles, the record resampled uniformly."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    stop = time[-1]
    start = stop - cycles / frequency
    if start < time[0]:
        raise MeasurementError(f"the record holds {(stop - time[0]) * frequency:.3g} cycles at "
                               f"{frequency:.4g} Hz, {cycles} needed")
    points = 64 * cycles
    uniform = start + (stop - start) * np.arange(points) / points
    resampled = np.interp(uniform, time, values)
    return 2 * np.mean(resampled * np.exp(-2j * np.pi * frequency * uniform))


def transfers(folder, template, header, netlist):
    """The quad's and the pair's DC transfer, each fitted to a tanh, and each one's transconductance against
    frequency at its balanced point."""
    simulate(folder, template, {"header": header, "netlist": netlist, "switched": SWITCHED_V, "span": SPAN_V,
                                "step": STEP_V}, cell_copies("coupled"))
    results = []
    for name in ("quad", "pair"):
        table = read_table(Path(folder) / f"{name}.txt", SWEEP)
        fit = fit_tanh(column(table, SWEEP), column(table, "output_current"))
        table = read_table(Path(folder) / f"{name}_ac.txt", "frequency")
        values = column(table, "real_part") + 1j * column(table, "imaginary_part")
        results.append((fit, column(table, "frequency"), values))
    return results


def conversion(folder, template, header, netlist, fin, amplitudes_mvpp=AMPLITUDES_MVPP):
    """Amplitude of the input pair's differential current at fin for each input amplitude, the quad held switched."""
    points = []
    stop = TURN_ON + (SETTLE_CYCLES + MEASURED_CYCLES) / fin
    for amplitude in amplitudes_mvpp:
        run = Path(folder) / f"{amplitude:g}mvpp"
        simulate(run, template, {"header": header, "netlist": netlist, "fin": f"{fin:.6g}",
                                 "vin_pp": f"{amplitude / 1e3:.6g}", "stop": f"{stop:.6g}", "hold": SWITCHED_V},
                 cell_copies("held", SWITCHED_V))
        table = read_table(run / "input.txt")
        current = component(column(table, "time"), column(table, "pair_current"), fin, MEASURED_CYCLES)
        points.append((amplitude / 1e3, float(abs(current))))
    return points


def loop_return(folder, template, header, netlist, fin, amplitudes_a=RETURN_AMPLITUDES_A):
    """(amplitude, V_q / I, V_out / I) at f_out for differential sine currents of each amplitude into the quad's
    collectors, from the fundamental over the last cycles."""
    fout = fin / 2
    stop = TURN_ON + (SETTLE_CYCLES + MEASURED_CYCLES) / fout
    points = []
    for amplitude in amplitudes_a:
        run = Path(folder) / f"{amplitude * 1e3:g}ma"
        simulate(run, template, {"header": header, "netlist": netlist, "fin": f"{fin:.6g}", "fout": f"{fout:.6g}",
                                 "half": f"{amplitude / 2:.6g}", "turn_on": f"{TURN_ON:.6g}", "stop": f"{stop:.6g}"},
                 cell_copies("balanced"))
        table = read_table(run / "return.txt")
        time = column(table, "time")
        # the injected current, amplitude times sin(2 pi f_out (t - turn_on)), as a phasor on the same window
        current = amplitude * np.exp(-1j * (np.pi / 2 + 2 * np.pi * fout * TURN_ON))
        quad = component(time, column(table, "quad"), fout, MEASURED_CYCLES)
        output = component(time, column(table, "output"), fout, MEASURED_CYCLES)
        points.append((amplitude, quad / current, output / current))
    return points


def loop_response(folder, template, header, netlist):
    simulate(folder, template, {"header": header, "netlist": netlist}, cell_copies("balanced"))
    table = read_table(Path(folder) / "loop.txt", "frequency")
    frequency = column(table, "frequency")
    quad = column(table, "quad_real") + 1j * column(table, "quad_imaginary")
    output = column(table, "output_real") + 1j * column(table, "output_imaginary")
    return frequency, quad, output, column(table, "buffer_gain")


def output_noise(folder, template, header, netlist):
    """Output noise density for the quad balanced and held each way."""
    spectra = {}
    for state in NOISE_STATES:
        hold = {"balanced": 0.0, "held_plus": SWITCHED_V, "held_minus": -SWITCHED_V}[state]
        cells = cell_copies("balanced") if state == "balanced" else cell_copies("held", hold)
        run = Path(folder) / state
        simulate(run, template, {"header": header, "netlist": netlist}, cells)
        table = read_table(run / "noise.txt", "frequency")
        density = column(table, "onoise_spectrum")
        if np.any(density < 0):
            raise MeasurementError(f"{state}: negative noise density")
        spectra[state] = (column(table, "frequency"), density ** 2)
    return spectra


TEMPLATES = ("transfer", "input", "loop", "return", "noise")


def measure(folder, benches, header, netlist, fin):
    """Every block bench at one corner, each in a folder of its own."""
    folder, benches = Path(folder), Path(benches).resolve()
    templates = {}
    for name in TEMPLATES:
        path = benches / f"model_{name}.spice"
        if not path.is_file():
            raise MeasurementError(f"{path}: no such deck")
        templates[name] = path.read_text().replace("{benches}", str(benches))
    (quad, quad_frequency, quad_values), (pair, pair_frequency, pair_values) = transfers(
        folder / "transfer", templates["transfer"], header, netlist)
    conversion_points = conversion(folder / "input", templates["input"], header, netlist, fin)
    frequency, quad_impedance, output_impedance, buffer = loop_response(folder / "loop", templates["loop"], header,
                                                                        netlist)
    returns = loop_return(folder / "return", templates["return"], header, netlist, fin)
    noise = output_noise(folder / "noise", templates["noise"], header, netlist)
    return Blocks(fin, quad, (quad_frequency, quad_values), pair, (pair_frequency, pair_values), conversion_points,
                  frequency, quad_impedance, output_impedance, buffer, returns, noise)
