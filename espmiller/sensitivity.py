"""Minimum input amplitude at SIGNOFF_FIN, by bisection over ngspice runs of a deck template."""

import math
import re
import sys
from pathlib import Path

from espmiller.measure import MeasurementError, NoOutput, pin_swing_mvpp, ratio, run_ngspice, swing_mvpp
from espmiller.operating import FIRST_LOG, OPERATING, prepare, split
from espmiller.pair import collector_currents
from espmiller.post import (INN, INP, LOG_FILE, RATIO_CYCLES, WAVE_FILE, WINDOW_CYCLES, bench_files, deck_template,
                            input_frequency, output, spice_number)
from espmiller.search import SearchError, bisect, passes
from espmiller.waveform import column, read_table

PLACEHOLDERS = ("{header}", "{netlist}", "{fin}", "{vin_pp}")
# filled only where the template holds them
PAIR_PLACEHOLDERS = ("{current_one}", "{current_two}")
DECK = "deck.sp"
HIERARCHY_DECK = "hierarchy.sp"
HIERARCHY_OPERATING = "hierarchy_operating.spice"
OFFSET = re.compile(r"^\s*input_offset\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)


def fill(template, header, netlist, fin, vin_mvpp, benches=None, operating=None, currents=None):
    """One step's deck: {header} and {netlist} take the files' paths (for .include), {fin} Hz, {vin_pp} V,
    {benches} the template's own folder, {operating} the step's first operating point, and {current_one}
    and {current_two} the input pair's collector currents."""
    missing = [name for name in PLACEHOLDERS if name not in template]
    if missing:
        raise MeasurementError(f"the deck template lacks {', '.join(missing)}")
    values = {"{header}": str(header), "{netlist}": str(netlist), "{fin}": f"{fin:.9g}", "{vin_pp}": f"{vin_mvpp / 1e3:.9g}"}
    if benches is not None:
        values["{benches}"] = str(benches)
    if "{operating}" in template:
        if operating is None:
            raise MeasurementError("the deck template includes {operating}, and no file was given for it")
        values["{operating}"] = str(operating)
    if currents is not None:
        values.update(zip(PAIR_PLACEHOLDERS, currents))
    for name, value in values.items():
        template = template.replace(name, value)
    return template


def _measured(function, *arguments):
    """A figure, or nan where the signal is flat."""
    try:
        return function(*arguments)
    except NoOutput:
        return math.nan


class Steps:
    """One ngspice run per call, each in its own folder stepN; tells whether the divider divides."""

    def __init__(self, template, folder, header, netlist, fin, benches=None, currents=None):
        self.template = template
        self.currents = currents
        self.benches = benches
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.fin = fin
        self.count = 0

    def __call__(self, vin_mvpp):
        self.count += 1
        place = self.folder / f"step{self.count}"
        place.mkdir(parents=True, exist_ok=True)
        deck = fill(self.template, self.header, self.netlist, self.fin, vin_mvpp, self.benches, place / OPERATING,
                    self.currents)
        # a template that includes {operating} starts from the first operating point (design report, Benches)
        if "{operating}" in self.template:
            deck, measures = split(deck)
            (place / DECK).write_text(deck)
            prepare(place, DECK, measures)
        else:
            (place / DECK).write_text(deck)
        run_ngspice(place, DECK, LOG_FILE)

        table = read_table(place / WAVE_FILE)
        time, differential = output(table, str(place / WAVE_FILE))
        divided = _measured(ratio, time, differential, self.fin, RATIO_CYCLES)
        swing = _measured(swing_mvpp, time, differential, self.fin / 2, WINDOW_CYCLES)
        verdict = passes(divided, swing)

        # The driver's open-circuit swing is vin_pp, and pins that see more would flatter a passing step.
        # A failing step stands whatever the pins saw, since a louder input only makes it safer.
        window = WINDOW_CYCLES * 2 / self.fin
        pins = _measured(pin_swing_mvpp, time, column(table, INP) - column(table, INN), time[-1] - window, time[-1])
        if verdict and pins > vin_mvpp:
            raise SearchError(f"step {self.count} passed with the pins at {pins:.4g} mVpp, more than vin_pp = {vin_mvpp:.4g} mVpp")
        print(f"# step {self.count} vin={vin_mvpp:.4g} pins={pins:.4g} ratio={divided:.5g} swing={swing:.4g} {'pass' if verdict else 'fail'}",
              flush=True)
        return verdict


def input_offset(log):
    """The last 'input_offset = volts' the deck printed into a log, or None."""
    found = OFFSET.findall(Path(log).read_text(errors="replace"))
    return spice_number(found[-1]) if found else None


def pair_currents(text, folder, header, netlist, fin, benches):
    """The input pair's summed collector currents, for a template that prints the pair's offset."""
    if not any(name in text for name in PAIR_PLACEHOLDERS):
        return None
    deck = Path(folder) / HIERARCHY_DECK
    # the hierarchy only: an empty file stands in for the first operating point
    operating = Path(folder) / HIERARCHY_OPERATING
    operating.write_text("* no operating point\n")
    deck.write_text(fill(text, header, netlist, fin, 0.0, benches, operating, ("0", "0")))
    return collector_currents(Path(netlist).read_text(errors="replace"), deck)


def search(template, folder, header, netlist, fin):
    """The bisection over one deck template, and the input offset that its first step printed."""
    text, benches = Path(template).read_text(), Path(template).resolve().parent
    currents = pair_currents(text, folder, header, netlist, fin, benches)
    steps = Steps(text, folder, header, netlist, fin, benches, currents)
    result = bisect(steps)
    # printed at the first operating point where the deck has one
    first = Path(folder) / "step1"
    return result, input_offset(first / FIRST_LOG if (first / FIRST_LOG).is_file() else first / LOG_FILE)


def report(result, offset):
    """A search's figures; a deck that prints no input_offset gets no input_offset_mv line."""
    print(f"min_input_mvpp = {result.min_input_mvpp:.6g}")
    if offset is not None:
        print(f"input_offset_mv = {1e3 * offset:.6g}")


def operating_offset(template, folder, header, netlist, fin):
    """The input offset that one run of the template prints at its operating point."""
    text, benches = Path(template).read_text(), Path(template).resolve().parent
    currents = pair_currents(text, folder, header, netlist, fin, benches)
    if currents is None:
        raise MeasurementError(f"{template} does not print the input pair's currents")
    deck, measures = split(fill(text, header, netlist, fin, 0.0, benches, Path(folder) / OPERATING, currents))
    if not measures:
        raise MeasurementError(f"{template} has no control section at the operating point")
    (Path(folder) / DECK).write_text(deck)
    prepare(folder, DECK, measures)
    offset = input_offset(Path(folder) / FIRST_LOG)
    if offset is None:
        raise MeasurementError("the deck printed no input_offset")
    return offset


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    only_offset = argv[:1] == ["--offset-only"]
    argv = argv[1:] if only_offset else argv
    if len(argv) != 1:
        print("usage: python3 -m espmiller.sensitivity [--offset-only] TEMPLATE", file=sys.stderr)
        return 1

    try:
        arguments = (deck_template(argv[0]), *bench_files(), input_frequency())
        if only_offset:
            print(f"input_offset_mv = {1e3 * operating_offset(*arguments):.6g}")
            return 0
        result, offset = search(*arguments)
    except (MeasurementError, SearchError, OSError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1

    report(result, offset)
    return 0


if __name__ == "__main__":
    sys.exit(main())
