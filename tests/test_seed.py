import re
import shutil
from pathlib import Path

import pytest

from espmiller import operating
from espmiller.measure import run_ngspice

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def released(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "tests" / "cases" / "seed_loop.spice").read_text().replace("{benches}", str(ROOT / "benches"))
    (tmp_path / "deck.sp").write_text(deck.replace("{operating}", str(tmp_path / operating.OPERATING)))
    operating.prepare(tmp_path)
    text = run_ngspice(tmp_path, "deck.sp", "run.log")
    values = dict(re.findall(r"^(released|common) = (\S+)", text, re.MULTILINE))
    assert set(values) == {"released", "common"}, text
    return {name: float(value) for name, value in values.items()}


def test_seed_is_one_millivolt_about_the_outputs_own_levels(released):
    # 90 mV apart at the operating point; a seed at one shared level (vdd - 0.35 V, 0.5 mV either side)
    # would release 1 mV about 2.95 V
    assert released["released"] == pytest.approx(0.090 + 1e-3, abs=20e-6)
    assert released["common"] == pytest.approx(2.81 - 0.5e-3, abs=20e-6)
