import math

import pytest

from espmiller import quality, sweep, temperature
from espmiller.measure import MeasurementError

DIVIDED = "ratio=2, swing_mvpp=897.65, icc_ma=19.885, vin_pin_mvpp=170.78, duty_cycle_pct=49.252, feedthrough_dbc=-44.824"
FLAT = "ratio=none, swing_mvpp=none, icc_ma=12.346, vin_pin_mvpp=171.2, duty_cycle_pct=none, feedthrough_dbc=none"
FOUND = """# step 1 vin=10 pins=9.027 ratio=nan swing=nan fail
# step 2 vin=200 pins=179.3 ratio=2 swing=648.3 pass
min_input_mvpp = 55.4688
"""
NO_TOP = """# step 1 vin=10 pins=9.1 ratio=nan swing=nan fail
# step 2 vin=200 pins=180 ratio=nan swing=nan fail
# step 3 vin=400 pins=350 ratio=nan swing=nan fail
sensitivity: fails at the top, 200 mVpp, and at the ceiling, 400 mVpp: no passing top
"""
CLOSING = "Not a sign-off. Schematic of bias, buffer; runs in build/x/spec\n"


def test_point_names_as_signoff_writes_them():
    chosen = temperature.settings(-40, 3.135)
    assert sweep.point_name("tt", chosen) == "tt fin=56g temp=-40.0 vdd=3.135 vin_pp=0.2"
    assert sweep.run_folder("tt", chosen) == "tt_fin_56g_temp_-40.0_vdd_3.135_vin_pp_0.2"
    assert sweep.folder_name("tt", 56, {"vdd": 3.3, "temp": 27}) == "tt_fin_56g_temp_27.0_vdd_3.3"
    assert sweep.folder_name("slow_hot", 60) == "slow_hot_fin_60g"


def post_log(tmp_path, cases, corner, chosen, case="post_divide.log"):
    folder = tmp_path / sweep.run_folder(corner, chosen)
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((cases / case).read_text())


def test_read_figures(tmp_path, cases):
    chosen = quality.settings(56)
    post_log(tmp_path, cases, "tt", chosen)
    figures = temperature.read_figures(tmp_path, DIVIDED, "tt", chosen, quality.FIGURES)
    assert figures == pytest.approx({"ratio": 1.99999, "swing_mvpp": 897.655, "duty_cycle_pct": 49.2522,
                                     "feedthrough_dbc": -44.8238})
    assert quality.cells(figures) == ["2.0000", "898", "49.3", "-44.8"]


def test_a_point_that_does_not_divide_is_printed_as_such(tmp_path, cases):
    chosen = temperature.settings(100, 3.135)
    post_log(tmp_path, cases, "tt", chosen, "post_divide_flat.log")
    figures = temperature.read_figures(tmp_path, FLAT, "tt", chosen, ("ratio", "swing_mvpp", "icc_ma"))
    assert math.isnan(figures["ratio"]) and figures["icc_ma"] == pytest.approx(12.3456)
    assert not temperature.divides(figures)
    assert temperature.failure(figures) == "does not divide (no output)"
    assert quality.cells(figures | {"duty_cycle_pct": math.nan, "feedthrough_dbc": math.nan}) == [
        "no output", "does not divide", "does not divide", "does not divide"]
    assert temperature.failure({"ratio": 1.4382}) == "does not divide (ratio 1.4382)"


@pytest.mark.parametrize("said, message", [
    (None, "printed nothing"),
    ("ngspice: doAnalyses: TRAN: Timestep too small; see build/x/run.log", "signoff printed none"),
    (DIVIDED.replace("swing_mvpp=897.65", "swing_mvpp=512"), "the log says swing_mvpp"),
    (DIVIDED.replace("ratio=2", "ratio=none"), "the log says ratio"),
])
def test_unreadable_runs_are_errors(tmp_path, cases, said, message):
    chosen = quality.settings(56)
    post_log(tmp_path, cases, "tt", chosen)
    with pytest.raises(MeasurementError, match=message):
        temperature.read_figures(tmp_path, said, "tt", chosen, quality.FIGURES)


def test_missing_post_log_is_an_error(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        temperature.read_figures(tmp_path, DIVIDED, "tt", quality.settings(56), quality.FIGURES)


def fake_run(folder, cases, flat=(), no_top=()):
    """Both runs of make temperature as signoff would leave them, with the named points failing."""
    commands = temperature.commands("signoff", folder, 3)
    outputs = {temperature.DIVIDE: "", temperature.SENSITIVITY: ""}
    for degrees in temperature.TEMPERATURES:
        for supply in temperature.SUPPLIES:
            chosen = temperature.settings(degrees, supply)
            place = folder / "divide" / "spec" / "divide" / sweep.run_folder("tt", chosen)
            place.mkdir(parents=True)
            failing = (degrees, supply) in flat
            (place / "command.log").write_text((cases / ("post_divide_flat.log" if failing else "post_divide.log")).read_text())
            outputs["divide"] += f"divide {sweep.point_name('tt', chosen)}: {FLAT if failing else DIVIDED}\n"

            chosen = temperature.settings(degrees, supply, divide=False)
            place = folder / "sensitivity" / "spec" / "sensitivity" / sweep.run_folder("tt", chosen)
            place.mkdir(parents=True)
            failing = (degrees, supply) in no_top
            (place / "command.log").write_text(NO_TOP if failing else FOUND)
            said = "the command of bench sensitivity exited with 1: no passing top" if failing else "min_input_mvpp=55.469"
            outputs["sensitivity"] += f"sensitivity {sweep.point_name('tt', chosen)}: {said}\n"
    for bench, output in outputs.items():
        (folder / bench / sweep.LOG).write_text(output + CLOSING)
        (folder / bench / sweep.STATE).write_text("commit abc1234\n")
        (folder / bench / sweep.COMMAND).write_text(" ".join(commands[bench]) + "\n")


def test_temperature_table_and_figure(tmp_path, cases):
    fake_run(tmp_path / "run", cases, flat=[(100, 3.135)], no_top=[(100, 3.135)])
    points, run, commands = temperature.collect(tmp_path / "run")
    assert run == "make temperature, schematic of bias, buffer, commit abc1234"
    assert commands[0].startswith("signoff sim signoff/espmiller.toml divide --corner tt")
    text = temperature.table(points, run, commands)
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by make temperature")
    assert run in text and commands[1] in text
    assert text.count("does not divide (no output)") == 1
    # -40 C row of the swing table, then 100 C in the minimum input table
    first = lines.index("   * - -40")
    assert lines[first + 1:first + 4] == ["     - 898"] * 3
    hot = [number for number, line in enumerate(lines) if line == "   * - 100"]
    assert lines[hot[1] + 1:hot[1] + 4] == ["     - none", "     - 55", "     - 55"]
    assert lines[hot[2] + 1:hot[2] + 4] == ["     - 12.3", "     - 19.9", "     - 19.9"]

    temperature.figure(points, run, tmp_path / "temperature.png")
    picture = (tmp_path / "temperature.png").read_bytes()
    assert picture[:8] == b"\x89PNG\r\n\x1a\n" and len(picture) < 80_000


def test_temperature_run_with_a_crash_is_an_error(tmp_path, cases):
    fake_run(tmp_path / "run", cases)
    log = tmp_path / "run" / "sensitivity" / sweep.LOG
    log.write_text(log.read_text().replace("min_input_mvpp=55.469", "the command of bench sensitivity exited with 1: "
                                           "sensitivity: ngspice exited with code 1", 1))
    crashed = sweep.folder_name("tt", 56, {"temp": -40.0, "vdd": 3.135})
    (tmp_path / "run" / "sensitivity" / "spec" / "sensitivity" / crashed / "command.log").write_text(
        "# step 1 vin=10 pins=9.1 ratio=nan swing=nan fail\nsensitivity: ngspice exited with code 1; see step2/run.log\n")
    points, run, commands = temperature.collect(tmp_path / "run")
    assert isinstance(points[-40, 3.135][1], temperature.Failed)
    assert temperature.errors(points) == [points[-40, 3.135][1].message]
    assert "temp -40.0, vdd 3.135: no result and no failing top" in points[-40, 3.135][1].message
    lines = temperature.table(points, run, commands).splitlines()
    cold = [number for number, line in enumerate(lines) if line == "   * - -40"]
    assert lines[cold[0] + 1] == "     - 898" and lines[cold[1] + 1] == "     - error"
    assert "make temperature failed" in "\n".join(lines)

    figures = tmp_path / "figures"
    assert temperature.main([str(figures), "--collect", "--out", str(tmp_path / "run")]) == 1
    assert "     - error" in (figures / temperature.TABLE).read_text()
    assert (figures / temperature.FIGURE).is_file()


def test_quality_run_with_a_crash_is_an_error(tmp_path, cases):
    folder = tmp_path / "run"
    output = ""
    for corner in sweep.CORNERS:
        for fin in quality.FREQUENCIES_GHZ:
            if (corner, fin) != ("slow_hot", 60):
                post_log(folder / "spec" / "divide", cases, corner, quality.settings(fin))
                said = DIVIDED
            else:
                said = "ngspice: Error: Transient op failed, timestep too small; see build/duty/run.log"
            output += f"divide {sweep.point_name(corner, quality.settings(fin))}: {said}\n"
    (folder / sweep.LOG).write_text(output + CLOSING)
    (folder / sweep.STATE).write_text("commit abc1234\n")
    (folder / sweep.COMMAND).write_text(" ".join(quality.command("signoff", folder, 3)) + "\n")

    figures = tmp_path / "figures"
    assert quality.main([str(figures), "--collect", "--out", str(folder)]) == 1
    text = (figures / quality.TABLE).read_text()
    assert "make duty, schematic of bias, buffer, commit abc1234" in text
    lines = text.splitlines()
    rows = [number for number, line in enumerate(lines) if line == "   * - slow_hot"]
    assert lines[rows[1] + 1:rows[1] + 6] == ["     - 56", "     - 2.0000", "     - 898", "     - 49.3", "     - -44.8"]
    assert lines[rows[2] + 1:rows[2] + 6] == ["     - 60"] + ["     - error"] * 4
    assert "signoff printed 'ngspice: Error: Transient op failed" in text


def test_temperature_run_without_its_state_is_an_error(tmp_path, cases):
    fake_run(tmp_path / "run", cases)
    (tmp_path / "run" / "divide" / sweep.STATE).unlink()
    with pytest.raises(MeasurementError, match="sources.txt: no such file"):
        temperature.collect(tmp_path / "run")
