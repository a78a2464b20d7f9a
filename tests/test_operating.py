import os
import re
import shutil
from pathlib import Path

import pytest

from espmiller import operating
from espmiller.measure import MeasurementError, run_ngspice

WRITTEN = """* Intermediate Transient Solution
* Circuit: * case
* Recorded at simulation time: 0
.ic v(vcc) = 3.465
.ic v(xdut.xloop.tiap) = 2.81
.ic v(xdriver.xq1.t) = 16.6
"""

# An emitter follower at 100 C: ngspice's plain Newton solve draws the self-heating NaN here.
FOLLOWER = """* follower
.lib {models}/cornerHBT.lib hbt_bcs
.temp 100
.option rshunt=1e12
vc c 0 3.4
vb b 0 2.6
xq c b e 0 npn13G2 Nx=2
re e 0 700
.include "{operating}"
.ic v(e)={seed_positive}

.tran 1p 20p
.control
* at the operating point
print v(e)
.endc

.control
op
print v(e) v(xq.t)
.endc
.end
"""
NAN = "temperature limiting function received nan"


def test_node_voltages_read_wrnodev():
    assert operating.node_voltages(WRITTEN) == {"vcc": 3.465, "xdut.xloop.tiap": 2.81, "xdriver.xq1.t": 16.6}


@pytest.mark.parametrize("written, message", [
    ("* header only\n", "no node voltage"),
    (".ic v(vcc) = nan\n", "vcc is nan"),
    (".ic v(vcc) = 3.3 v(a) = 1\n", "not a node voltage"),
    (".ic v(vcc) = 3.3x\n", "not a number"),
])
def test_garbled_node_files_fail(written, message):
    with pytest.raises(MeasurementError, match=message):
        operating.node_voltages(written)


def test_seed_nodes_come_from_the_ic_lines():
    text = ".param seed_positive=0\n.ic v(XDUT.a)={seed_positive} v( b )={ seed_negative }\n.nodeset v(c)={seed_positive}\n"
    assert operating.seed_nodes(text) == {"seed_positive": "xdut.a", "seed_negative": "b"}
    with pytest.raises(MeasurementError, match="sets 2 nodes"):
        operating.seed_nodes(".ic v(a)={seed_positive}\n.ic v(b)={seed_positive}\n")


def test_split_keeps_the_deck_and_takes_the_operating_point_sections():
    text = ".control\n* at the operating point\nprint v(a)\n.endc\n\n.control\nrun\n.endc\n.end\n"
    deck, measures = operating.split(text)
    assert measures == "* at the operating point\nprint v(a)"
    assert deck == "\n.control\nrun\n.endc\n.end\n"


def test_rises_fail_where_power_and_rise_disagree():
    log = "residual1 = 2.0e-02\nrise xq 4.95\n"
    assert operating.rises(log, ["xq"]) == {"xq": 4.95}
    with pytest.raises(MeasurementError, match="more than the rise held"):
        operating.rises("residual1 = 0.5\nrise xq 4.95\n", ["xq"])
    with pytest.raises(MeasurementError, match="no rise for xq"):
        operating.rises("residual1 = 0.0\n", ["xq"])
    with pytest.raises(MeasurementError, match="residuals printed"):
        operating.rises("rise xq 4.95\n", ["xq"])


def test_first_deck_holds_every_thermal_node(tmp_path):
    (tmp_path / "inner.spice").write_text("xq2 c b e 0 npn13G2 Nx=4\n.control\nop\n.endc\n")
    (tmp_path / "deck.sp").write_text("* deck\n.subckt pair c b e\nxq1 c b e 0 npn13G2 Nx=2\n.ends\n"
                                      "xp c b e pair\n.include inner.spice\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n")
    text, paths = operating.first_deck(tmp_path / "deck.sp")
    assert paths == ["xp.xq1", "xq2"]
    assert "vthermal1 xp.xq1.t 0 dc {thermal1}" in text and "vthermal2 xq2.t 0 dc {thermal2}" in text
    assert text.startswith("* deck\n") and text.count(".control") == 1 and "\nrun\n" not in text
    assert text.count("\nop\n") == operating.ITERATIONS + 1
    assert "@xp.xq1:npn13g2_nx_vbic[rth] * i(vthermal1)" in text


def test_fill_needs_every_placeholder():
    with pytest.raises(MeasurementError, match="operating"):
        operating.fill("{header} {netlist} {benches} {fin} {vin_pp}", {})
    with pytest.raises(MeasurementError, match="no value for"):
        operating.fill("{header} {netlist} {benches} {operating} {fin} {vin_pp}", {"header": "h"})


def test_every_transient_template_starts_from_the_first_operating_point():
    benches = Path(__file__).resolve().parents[1] / "benches"
    for name in ("divide", "divide_long", "startup", "stress", "sensitivity", "loop_divide"):
        text = (benches / f"{name}.spice").read_text()
        assert '.include "{operating}"' in text, name
        assert text.index('.include "{operating}"') < text.index("seed.spice"), name
        # no operating point of the deck's own, where the thermal nodes would be free
        deck, _ = operating.split(text)
        assert not re.search(r"^\s*op\s*$", deck, re.MULTILINE), name
    assert not re.search(r"^\s*op\s*$", (benches / "seed.spice").read_text(), re.MULTILINE)


@pytest.fixture
def follower(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert models.is_dir(), models
    (tmp_path / "deck.sp").write_text(FOLLOWER.replace("{models}", str(models))
                                      .replace("{operating}", str(tmp_path / operating.OPERATING)))
    return tmp_path


def test_free_operating_point_draws_the_nan(follower):
    (follower / operating.OPERATING).write_text(".param seed_positive=0\n")
    assert NAN in run_ngspice(follower, "deck.sp", "run.log").lower()


def test_held_operating_point_draws_no_nan(follower):
    deck, measures = operating.split((follower / "deck.sp").read_text())
    (follower / "deck.sp").write_text(deck)
    log = operating.prepare(follower, "deck.sp", measures)
    assert NAN not in log.lower()
    held = (follower / operating.OPERATING).read_text()
    rise = float(re.search(r"^\.ic v\(xq\.t\)=(\S+)$", held, re.MULTILINE)[1])
    seed = float(re.search(r"^\.param seed_positive=(\S+)$", held, re.MULTILINE)[1])
    follower_level = float(re.search(r"^v\(e\) = (\S+)$", log, re.MULTILINE)[1])
    assert seed == pytest.approx(follower_level + 0.5e-3, abs=1e-9)

    # the free operating point, once its NaN is zeroed, finds the same rise
    text = run_ngspice(follower, "deck.sp", "run.log")
    free = float(re.search(r"^v\(xq\.t\) = (\S+)$", text, re.MULTILINE)[1])
    assert rise == pytest.approx(free, abs=0.02)
    assert 3 < rise < 30
