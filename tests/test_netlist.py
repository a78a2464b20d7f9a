import pytest

from espmiller.measure import MeasurementError
from espmiller.netlist import Netlist, instances, splice

HIERARCHY = """* two levels
.global vdd
.subckt inner a b
r1 a mid 1k
xq1 b mid 0 0 npn13G2 Nx=2
.ends
.subckt outer in out
xfirst in node inner
xsecond node out inner
rout out vdd 2k
.ends
xtop n1 n2 outer
xload n2 0 inner
.control
xnot an instance
.endc
"""


def test_instances_and_node_names():
    found = instances(Netlist(HIERARCHY), "inner")
    assert found == [
        ("xtop.xfirst", {"a": "n1", "b": "xtop.node"}),
        ("xtop.xsecond", {"a": "xtop.node", "b": "n2"}),
        ("xload", {"a": "n2", "b": "0"}),
    ]
    assert instances(Netlist(HIERARCHY), "outer") == [("xtop", {"in": "n1", "out": "n2"})]


def test_elements_read():
    netlist = Netlist(HIERARCHY)
    inner = netlist.subcircuits["inner"]
    assert [(element.name, element.nodes, element.model) for element in inner.elements] == [
        ("r1", ["a", "mid"], ""), ("xq1", ["b", "mid", "0", "0"], "npn13g2")]
    assert netlist.global_nodes == {"vdd"}
    assert inner.nets() == {"a", "b", "mid", "0"}


def test_edit_keeps_other_lines():
    text = "* title\n.subckt cell a b\nx1 a\n+ b rppd w = 1u\nc1 a b 1f $ note\n.ends\nx9 n m cell\n"
    netlist = Netlist(text)
    cell = netlist.subcircuits["cell"]
    netlist.reconnect(cell.elements[0], "b", "new")
    netlist.add(cell, "v1 new b 0")
    netlist.add(None, "* end")
    assert netlist.text() == "* title\n.subckt cell a b\nx1 a new rppd w=1u\nc1 a b 1f $ note\nv1 new b 0\n.ends\nx9 n m cell\n* end\n"


def test_top_level_line_goes_before_end():
    netlist = Netlist("* deck\nr1 a 0 1k\n.end\n")
    netlist.add(None, "v1 a 0 1")
    assert netlist.text() == "* deck\nr1 a 0 1k\nv1 a 0 1\n.end\n"


def test_reconnect_needs_exactly_one_terminal():
    netlist = Netlist(".subckt cell a b\nr1 a a 1k\n.ends\n")
    with pytest.raises(MeasurementError, match="2 terminals on a"):
        netlist.reconnect(netlist.subcircuits["cell"].elements[0], "a", "new")


def test_first_definition_holds():
    netlist = Netlist(".subckt cell a\nr1 a 0 1k\n.ends\n.subckt cell a\nr2 a 0 2k\n.ends\n")
    assert [element.name for element in netlist.subcircuits["cell"].elements] == ["r1"]


@pytest.mark.parametrize("text, message", [
    (".subckt cell a b\nr1 a b 1k\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    ("+ r1 a b\n", "continuation with nothing"),
    (".subckt cell a\nr1 a\n.ends\n", "needs two nodes"),
])
def test_garbled_netlists(text, message):
    with pytest.raises(MeasurementError, match=message):
        Netlist(text)


def test_port_count_mismatch():
    with pytest.raises(MeasurementError, match="3 nodes for cell's 2 ports"):
        instances(Netlist(".subckt cell a b\nr1 a b 1k\n.ends\nx1 n1 n2 n3 cell\n"), "cell")


def test_splice_resolves_beside_the_including_file(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "sub" / "middle.spice").write_text(".include inner.spice\n")
    (tmp_path / "deck.sp").write_text('* deck\n.include "sub/middle.spice"\n.include sub/middle.spice\n.end\n')
    assert splice(tmp_path / "deck.sp") == "* deck\nr1 a b 1k\n\n.end"


def test_splice_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include nowhere.spice\n")
    with pytest.raises(MeasurementError, match="nowhere.spice"):
        splice(tmp_path / "deck.sp")
