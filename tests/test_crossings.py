import math

import pytest

from espmiller import crossings
from espmiller.measure import MeasurementError


def test_read_values(cases):
    values, netlists = crossings.read_values(cases / "crossings_values.csv")
    assert values[("divides", "ss_cold_low", "44g")] == pytest.approx(2.0001)
    assert math.isnan(values[("divides", "ff_hot_low", "44g")])
    assert values[("tia_phase_margin", "ss_cold_low", None)] == pytest.approx(109.47)
    assert netlists == {"schematic"}


def test_table_marks_failures_and_gaps(cases):
    values, _ = crossings.read_values(cases / "crossings_values.csv")
    text, missing = crossings.table(values, "a test")
    lines = text.splitlines()
    assert lines[0].startswith("Crossings from a test.")
    row = next(line for line in lines if line.startswith("| divide.ratio at 44g "))
    assert row.split(" | ")[1:4] == ["1.99 to 2.01", "2.0001", "nan (fails)"]
    row = next(line for line in lines if line.startswith("| divide.swing_mvpp (mVpp) at 44g "))
    assert row.split(" | ")[1:4] == ["at least 300", "612", "289 (fails)"]
    row = next(line for line in lines if line.startswith("| stress.vbc_max_v (V) at 60g "))
    assert row.split(" | ")[1:3] == ["at most 0.3", "0.31 (fails)"]
    # 13 values a corner were planned and 6 given
    assert len(crossings.planned()) == 13
    assert len(missing) == 13 * len(crossings.CORNERS) - 6
    assert "divides at ss_bcs_passives, 44g" in missing


def test_garbled_values(cases):
    with pytest.raises(MeasurementError, match="no number"):
        crossings.read_values(cases / "crossings_garbled.csv")


def test_missing_values(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        crossings.read_values(tmp_path / "values.csv")


def test_corners_are_the_crossings():
    by_name = {corner["name"]: corner for corner in crossings.CORNERS}
    assert (by_name["ss_cold_low"]["temp"], by_name["ss_cold_low"]["vdd"]) == (-40, 3.135)
    assert (by_name["ff_hot_low"]["temp"], by_name["ff_hot_low"]["vdd"]) == (100, 3.135)
    assert (by_name["ff_cold_high"]["temp"], by_name["ff_cold_high"]["vdd"]) == (-40, 3.465)
    assert (by_name["ss_bcs_passives"]["hbt"], by_name["ss_bcs_passives"]["res"]) == ("wcs", "bcs")
    assert (by_name["ff_wcs_passives"]["hbt"], by_name["ff_wcs_passives"]["cap"]) == ("bcs", "wcs")
