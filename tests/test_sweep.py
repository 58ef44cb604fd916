"""make sweep: the sweep bench's figures and the datasheet's readers, without ngspice."""

import importlib.util
from dataclasses import replace

import pytest

from daesense import ROOT
from daesense.measure import error_pct
from daesense.model import DESIGN

CASES = ROOT / "tests" / "cases" / "sweep"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_sweep = load("model_sweep", ROOT / "benches" / "model_sweep.py")
sweep = load("sweep_script", ROOT / "scripts" / "sweep.py")


@pytest.fixture(scope="module")
def design_rows():
    return model_sweep.sweep_rows(DESIGN)


def row(ohms, range_name, ideal, code, over=0):
    return {"rcell_ohms": ohms, "range": range_name, "ideal": ideal, "code": code, "over": over,
            "count": ideal, "error_pct": error_pct(code, ideal), "sigma_lsb": 0.1}


# Grid

def test_grid_holds_both_range_ends_and_reaches_beyond():
    for range_b, (low, high) in model_sweep.RANGES.items():
        points = model_sweep.grid(range_b)
        assert len(points) >= 200
        assert low in points and high in points
        assert points[0] < 0.65 * low and points[-1] > 7 * high
        assert all(b > a for a, b in zip(points, points[1:]))


def test_design_sweep_shows_over_and_zero(design_rows):
    codes = {(row["range"], round(row["rcell_ohms"])): row for row in design_rows}
    assert codes[("A", 20000)]["code"] == 192 and codes[("B", 200000)]["code"] == 192
    assert codes[("A", 200000)]["code"] == 19 and codes[("B", 2000000)]["code"] == 19
    for name in "AB":
        own = [row for row in design_rows if row["range"] == name]
        assert own[0]["over"] == 1 and own[0]["code"] == 255
        assert own[-1]["code"] == 0


# Errors of known codes

def test_error_beyond_one_lsb():
    assert error_pct(190, 192.0) == pytest.approx(100 / 192)
    assert error_pct(194, 192.0) == pytest.approx(100 / 192)
    assert error_pct(19, 19.2) == pytest.approx(-80 / 19.2)
    assert error_pct(21, 19.2) == pytest.approx(80 / 19.2)


def test_sweep_row_error_is_that_of_its_code(design_rows):
    for row in design_rows[::37]:
        assert row["error_pct"] == pytest.approx(100 * (abs(row["code"] - row["ideal"]) - 1) / row["ideal"])


def test_summary_worst_error_in_both_orders():
    rows = [row(20e3, "A", 192.0, 192), row(63e3, "A", 60.95, 63), row(200e3, "A", 19.2, 19),
            row(1e6, "A", 3.84, 0), row(12e3, "A", 320.0, 255, over=1),
            row(200e3, "B", 192.0, 190), row(2e6, "B", 19.2, 19), row(120e3, "B", 320.0, 255, over=1)]
    silicon = [{"code": 236, "ideal": 235.6, "over": 0}, {"code": 220, "ideal": 219.6, "over": 0}]
    for ordered in (rows, list(reversed(rows))):
        figures = model_sweep.summary(ordered, silicon)
        assert figures["worst_error_pct_a"] == pytest.approx(100 * (63 - 60.95 - 1) / 60.95)
        assert figures["worst_error_pct_b"] == pytest.approx(100 / 192)
        assert figures["code_low_end_a"] == 192 and figures["code_high_end_a"] == 19
        assert figures["over_below_kohm_a"] == pytest.approx(12)
        assert figures["zero_above_kohm_a"] == pytest.approx(1000)
        assert "zero_above_kohm_b" not in figures
        assert figures["smallest_code_a"] == 19
        assert figures["silicon_max_code"] == 236


def test_summary_refuses_over_inside_a_range():
    rows = [row(20e3, "A", 192.0, 255, over=1), row(200e3, "A", 19.2, 19),
            row(200e3, "B", 192.0, 192), row(2e6, "B", 19.2, 19)]
    with pytest.raises(model_sweep.SweepError, match="OVER inside"):
        model_sweep.summary(rows, [{"code": 200, "ideal": 200.0, "over": 0}])


def test_summary_needs_the_range_ends():
    rows = [row(25e3, "A", 153.6, 154), row(200e3, "A", 19.2, 19),
            row(200e3, "B", 192.0, 192), row(2e6, "B", 19.2, 19)]
    with pytest.raises(model_sweep.SweepError, match="misses an end"):
        model_sweep.summary(rows, [{"code": 200, "ideal": 200.0, "over": 0}])


# Silicon reference

def test_silicon_code_follows_rref():
    doubled = model_sweep.silicon_parameters(DESIGN, 2 * DESIGN.rref_ohms)
    assert doubled.reference_amps == pytest.approx(DESIGN.reference_amps / 2)
    base = model_sweep.convert(100e3, 0, DESIGN)
    moved = model_sweep.convert(100e3, 0, doubled)
    assert moved.ideal == pytest.approx(2 * base.ideal)
    assert moved.count == pytest.approx(2 * base.count, rel=0.02)


def test_silicon_rows_highest_at_cold_high_sheet():
    rows = model_sweep.silicon_rows(DESIGN)
    assert len(rows) == 18
    highest = max(rows, key=lambda row: row["ideal"])
    assert (highest["resistor"], highest["temp_c"]) == ("high", 0.0)
    # 60 kOhm x 2300/2000 x (1 + 25 x 2.62e-3 + 2.7e-6 x 625)
    assert highest["rref_ohms"] == pytest.approx(73635.94, abs=0.1)
    assert highest["ideal"] == pytest.approx(235.635, abs=1e-3)
    lowest = min(rows, key=lambda row: row["ideal"])
    assert (lowest["resistor"], lowest["temp_c"]) == ("low", 70.0)


# Min, typ and max

def test_pick_over_corners_in_both_orders():
    values = [("tt", 1.0), ("ss", 3.0), ("ff", 2.0)]
    assert sweep.pick(values) == (1.0, 1.0, 3.0)
    assert sweep.pick(list(reversed(values))) == (1.0, 1.0, 3.0)
    values = [("ss", -0.3), ("tt", -0.5), ("ff", -0.6)]
    assert sweep.pick(values) == (-0.6, -0.5, -0.3)
    assert sweep.pick(list(reversed(values))) == (-0.6, -0.5, -0.3)


def test_pick_typical_nearest_the_limit():
    values = [("tt", 0.0542), ("tt", 0.0547), ("ss", 0.0528), ("ff", 0.0561)]
    assert sweep.pick(values, "max") == (0.0528, 0.0547, 0.0561)
    assert sweep.pick(list(reversed(values)), "max") == (0.0528, 0.0547, 0.0561)
    values = [("tt", 88.9), ("tt", 69.9), ("ff", 69.2)]
    assert sweep.pick(values, "min") == (69.2, 69.9, 88.9)
    assert sweep.pick(list(reversed(values)), "min") == (69.2, 69.9, 88.9)


def test_pick_one_corner():
    assert sweep.pick([("tt", 3.3)]) == (None, 3.3, None)
    assert sweep.pick([("ff", 0.338)], "max") == (None, None, 0.338)
    assert sweep.pick([("ff", 55.0)], "min") == (55.0, None, None)
    with pytest.raises(sweep.DatasheetError):
        sweep.pick([])


def test_spread_in_both_orders():
    assert sweep.spread([("tt", -2.5), ("tt", 2.6)]) == (-2.5, None, 2.6)
    assert sweep.spread([("tt", 2.6), ("tt", -2.5)]) == (-2.5, None, 2.6)
    with pytest.raises(sweep.DatasheetError, match="3 sigma"):
        sweep.spread([("tt", 2.6)])


# The whole run's values

def test_characteristics_of_the_case():
    values = sweep.read_values(CASES / "values.csv", "signoff run signoff/daesense.toml")
    sweep.check_netlists(values)
    lines = sweep.characteristics_table(sweep.CHARACTERISTICS + sweep.POWER, values, "the case")
    text = "\n".join(lines)
    assert "| Code error beyond 1 LSB | range A, 20 kOhm | -0.6 | -0.5 | -0.3 | % of reading | at most 3 |" in text
    assert "| Code error beyond 1 LSB | range A, 47 kOhm, tt (1.8 V, 27 C) | - | -0.8 | - |" in text
    assert ("| Path gain error, mismatch | range A, 3 sigma of 30 samples, tt (1.8 V, 27 C) | -2.5 | - | 2.6 | % "
            "| -4 to 4 |") in text
    assert "| range A, 20 kOhm and 200 kOhm | 52.8 | 54.7 | 56.1 | mV | at most 120 |" in text
    assert "| Clamp loop phase margin | 2 MOhm cell load | 69.2 | 69.9 | 70.6 | deg | at least 55 | extracted |" in text
    assert "| Supply current in power-down | ff (1.98 V, 70 C) | - | - | 0.338 | nA | at most 100 |" in text
    assert "| range B, 1.2 MOhm |" in text and "| range B, 2 MOhm, 1.98 V, 10 us supply ramp |" in text


def test_describe_conditions():
    assert sweep.describe("range_b=1 rcell=1.2meg temp=70 vdd=1.62") == "range B, 1.2 MOhm, 70 C, 1.62 V"
    assert sweep.describe("range_b=0.0 rcell=47k") == "range A, 47 kOhm"
    assert sweep.describe("pd_pulse=175.3 range_b=0 rcell=47k") == "range A, 47 kOhm"
    assert sweep.describe("range_b=0, 3sigma of 30 samples") == "range A, 3 sigma of 30 samples"
    assert sweep.describe(["range_b=0 rcell=200k", "range_b=0 rcell=20k", "range_b=0 rcell=63k"]) == \
        "range A, 20 kOhm, 63 kOhm and 200 kOhm"
    with pytest.raises(sweep.DatasheetError, match="more than the resistance"):
        sweep.describe(["range_b=0 rcell=20k", "range_b=1 rcell=200k"])
    for garbled in ("range_b=2 rcell=47k", "range_b=0 rcell=47", "temp=hot"):
        with pytest.raises(sweep.DatasheetError, match="garbled"):
            sweep.describe(garbled)


def test_whole_run_missing_names_the_run(tmp_path):
    with pytest.raises(sweep.DatasheetError, match="signoff run signoff/daesense.toml"):
        sweep.read_values(tmp_path / "values.csv", "signoff run signoff/daesense.toml")


def test_values_without_a_needed_row_fail(tmp_path):
    text = (CASES / "values.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("code_noise,")) + "\n")
    values = sweep.read_values(path, "the case")
    with pytest.raises(sweep.DatasheetError, match="code_noise"):
        sweep.characteristics_table(sweep.CHARACTERISTICS, values, "the case")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncode_error_a,tt range_b=0 rcell=20k,-0.5x,%,schematic\n")
    with pytest.raises(sweep.DatasheetError, match="not a number"):
        sweep.read_values(path, "the case")
    path.write_text("row,where,value,unit,netlist\ncode_error_a,tt range_b=0 rcell=20k,nan,%,schematic\n")
    with pytest.raises(sweep.DatasheetError, match="not a finite number"):
        sweep.read_values(path, "the case")
    path.write_text("row,where,value\ncode_error_a,tt,1\n")
    with pytest.raises(sweep.DatasheetError, match="columns"):
        sweep.read_values(path, "the case")
    path.write_text("row,where,value,unit,netlist\ncode_error_a,tt range_b=0 rcell=20k,-0.5\n")
    with pytest.raises(sweep.DatasheetError, match="number of fields"):
        sweep.read_values(path, "the case")


def test_a_transistor_row_off_its_netlist_fails():
    values = sweep.read_values(CASES / "values.csv", "the case")
    moved = [replace(value, netlist="schematic") if value.row == "supply_current" else value for value in values]
    with pytest.raises(sweep.DatasheetError, match="supply_current"):
        sweep.check_netlists(moved)
    moved = [replace(value, netlist="schematic") if value.row == "clamp_phase_margin" else value for value in values]
    with pytest.raises(sweep.DatasheetError, match="clamp_phase_margin"):
        sweep.check_netlists(moved)
    moved = [replace(value, netlist="configured") if value.row == "power_down_current" else value for value in values]
    with pytest.raises(sweep.DatasheetError, match="power_down_current"):
        sweep.check_netlists(moved)


# Sweep files

def test_sweep_csv_round_trip(design_rows, tmp_path):
    path = tmp_path / "sweep.csv"
    model_sweep.write_csv(path, model_sweep.SWEEP_COLUMNS, design_rows)
    rows = sweep.read_sweep(path)
    assert len(rows) == len(design_rows)
    assert rows[27]["rcell_ohms"] == 20e3 and rows[27]["code"] == design_rows[27]["code"]


def test_sweep_csv_cut_short_fails(design_rows, tmp_path):
    path = tmp_path / "sweep.csv"
    model_sweep.write_csv(path, model_sweep.SWEEP_COLUMNS, design_rows)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(sweep.DatasheetError, match="cut short"):
        sweep.read_sweep(path)
    path.write_text("\n".join(lines[:-1] + [lines[-1][:12]]) + "\n")
    with pytest.raises(sweep.DatasheetError, match="number of fields|not a number"):
        sweep.read_sweep(path)


def test_sweep_csv_with_a_bad_code_fails(design_rows, tmp_path):
    path = tmp_path / "sweep.csv"
    model_sweep.write_csv(path, model_sweep.SWEEP_COLUMNS, design_rows)
    lines = path.read_text().splitlines()
    fields = lines[40].split(",")
    fields[3] = "256"
    lines[40] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.DatasheetError, match="line 41"):
        sweep.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(sweep.DatasheetError, match="make sweep"):
        sweep.read_sweep(tmp_path / "sweep.csv")


def test_silicon_csv_missing_a_row_fails(tmp_path):
    path = tmp_path / "silicon.csv"
    rows = model_sweep.silicon_rows(DESIGN)
    model_sweep.write_csv(path, model_sweep.SILICON_COLUMNS, rows)
    assert len(sweep.read_silicon(path)) == 18
    model_sweep.write_csv(path, model_sweep.SILICON_COLUMNS, rows[:-1])
    with pytest.raises(sweep.DatasheetError, match="one row for each"):
        sweep.read_silicon(path)


def test_figures_file_without_a_figure_fails(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("rref_kohm = 59.99\ntrip_v = 0.4347\n")
    assert sweep.read_figures(path, ["rref_kohm"]) == {"rref_kohm": 59.99, "trip_v": 0.4347}
    with pytest.raises(sweep.DatasheetError, match="hysteresis_mv"):
        sweep.read_figures(path, ["rref_kohm", "hysteresis_mv"])


def test_schematic_blocks_from_the_closing_line(tmp_path):
    log = tmp_path / "convert.log"
    log.write_text("convert tt range_b=0 rcell=47k: code=82\n"
                   "Not a sign-off. Configured netlists; runs in build/x/spec\n")
    sweep.check_schematic(log)
    log.write_text("Not a sign-off. Schematic of daesense_bias, daesense_drivers; runs in x\n")
    with pytest.raises(sweep.DatasheetError, match="daesense_bias, daesense_drivers"):
        sweep.check_schematic(log)
    log.write_text("convert tt range_b=0 rcell=47k: code=82\n")
    with pytest.raises(sweep.DatasheetError, match="which blocks"):
        sweep.check_schematic(log)


def test_areas_need_every_drawn_block(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": {"daesense_ota.area_um2": 2081.16}}')
    with pytest.raises(sweep.DatasheetError, match="daesense_bias.area_um2"):
        sweep.read_areas(path)


def test_document_markers(tmp_path):
    begin, end = sweep.marker("area")
    text = f"head\n{begin}\nold\n{end}\ntail\n"
    assert sweep.replace_blocks(text, {"area": "new"}) == f"head\n{begin}\n\nnew\n\n{end}\ntail\n"
    with pytest.raises(sweep.DatasheetError, match="area"):
        sweep.replace_blocks("head\n" + begin + "\n", {"area": "new"})


def test_datasheet_has_every_marker():
    text = sweep.DOCUMENT.read_text()
    for name in ("conversion", "characteristics", "power", "area", "model", "noise", "agreement", "silicon"):
        begin, end = sweep.marker(name)
        assert text.count(begin) == 1 and text.count(end) == 1


def test_area_lines_sum_the_blocks_alone():
    areas = {"daesense_ota": 2000.0, "daesense_clamp": 100.0, "daesense_core": 60000.0}
    lines = sweep.area_lines(areas)
    assert "| blocks together | 2100 |" in lines
    assert "| the macro, daesense_core, blocks and straps | 60000 |" in lines
    assert not any(line.startswith("| core ") for line in lines)


def test_whole_tables_alone(tmp_path, monkeypatch):
    document = tmp_path / "datasheet.md"
    text = sweep.DOCUMENT.read_text()
    document.write_text(text)
    report = tmp_path / "report.json"
    areas = ", ".join(f'"{cell}.area_um2": 100' for cell in sorted(sweep.DRAWN))
    report.write_text(f'{{"figures": {{{areas}}}}}')
    monkeypatch.setattr(sweep, "DOCUMENT", document)
    monkeypatch.setattr(sweep, "CORE_REPORT", report)

    monkeypatch.setattr(sweep, "WHOLE_RUN", tmp_path / "values.csv")
    with pytest.raises(sweep.DatasheetError, match="values.csv is missing"):
        sweep.write_whole()
    assert document.read_text() == text

    monkeypatch.setattr(sweep, "WHOLE_RUN", CASES / "values.csv")
    sweep.write_whole()
    written = document.read_text()
    assert "| Supply current in power-down | ff (1.98 V, 70 C) | - | - | 0.338 | nA | at most 100 |" in written
    assert "| the macro, daesense_core, blocks and straps | 100 |" in written
    begin, end = sweep.marker("model")
    assert written.split(begin)[1].split(end)[0] == text.split(begin)[1].split(end)[0]
