import pytest

from espmiller import pair
from espmiller.measure import MeasurementError

BENCH = """* bench
.include "{netlist}"
xdut inp inn mixp mixn vcm_in 0 loop
.end
"""


def test_every_unit_summed(tmp_path, cases):
    netlist = (cases / "pair_units.spice").read_text()
    (tmp_path / "cells.spice").write_text(netlist)
    deck = tmp_path / "deck.sp"
    deck.write_text(BENCH.replace("{netlist}", str(tmp_path / "cells.spice")))
    one, two = pair.collector_currents(netlist, deck)
    assert one == "@q.xdut.xmixer_xq1a.qnpn13g2[ic] + @q.xdut.xmixer_xq1b.qnpn13g2[ic]"
    assert two == "@q.xdut.xmixer_xq2a.qnpn13g2[ic] + @q.xdut.xmixer_xq2b.qnpn13g2[ic]"


def test_bench_without_the_mixer_fails(tmp_path, cases):
    netlist = (cases / "pair_units.spice").read_text()
    (tmp_path / "cells.spice").write_text(netlist)
    deck = tmp_path / "deck.sp"
    deck.write_text(BENCH.replace("{netlist}", str(tmp_path / "cells.spice")).replace("xdut ", "xother "))
    with pytest.raises(MeasurementError, match="0 instances below xdut hold the mixer"):
        pair.collector_currents(netlist, deck)


def test_input_without_devices_fails(tmp_path, cases):
    netlist = "\n".join(line for line in (cases / "pair_units.spice").read_text().splitlines()
                        if "xmixer_bn xmixer_e2" not in line) + "\n"
    (tmp_path / "cells.spice").write_text(netlist)
    deck = tmp_path / "deck.sp"
    deck.write_text(BENCH.replace("{netlist}", str(tmp_path / "cells.spice")))
    with pytest.raises(MeasurementError, match="no npn13G2 has its base on xmixer_bn"):
        pair.collector_currents(netlist, deck)


def test_units_behind_a_forced_source(tmp_path, cases):
    netlist = (cases / "pair_units.spice").read_text().replace(
        "Xmixer_XQ1A xmixer_ea xmixer_bp ", "Xmixer_XQ1A xmixer_ea forced_base1 ").replace(
        ".ends", "vforced_base1 forced_base1 xmixer_bp dc 0.004\n.ends")
    (tmp_path / "cells.spice").write_text(netlist)
    deck = tmp_path / "deck.sp"
    deck.write_text(BENCH.replace("{netlist}", str(tmp_path / "cells.spice")))
    one, _ = pair.collector_currents(netlist, deck)
    assert one == "@q.xdut.xmixer_xq1a.qnpn13g2[ic] + @q.xdut.xmixer_xq1b.qnpn13g2[ic]"
