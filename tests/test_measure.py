"""The convert measurement on waveforms with known answers."""

import pytest

from daesense.measure import MeasurementError, error_pct, main, measure_back_to_back, measure_conversion
from daesense.model import ideal_code
from daesense.spice import SimulationError, read_raw
from daesense.units import UnitError, parse_resistance, spice_resistance
from synthetic import VDD, back_to_back, conversion, write_raw


@pytest.mark.parametrize("code", [0, 1, 19, 61, 128, 192, 255])
def test_known_codes(code):
    rcell = 64 * 60e3 / code if code else 1e12
    result = measure_conversion(conversion(code), rcell, 0, VDD)
    assert result["code"] == code


def test_ideal_and_error():
    assert ideal_code(60e3, 20e3, 0) == pytest.approx(192.0)
    assert ideal_code(60e3, 2e6, 1) == pytest.approx(19.2)
    assert error_pct(193, 192.0) == pytest.approx(0.0)
    assert error_pct(186, 192.0) == pytest.approx(100 * 5 / 192)
    assert error_pct(198, 192.0) == error_pct(186, 192.0)


def test_figures_of_a_conversion():
    result = measure_conversion(conversion(192, supply_ua=4.5, peak=0.07), 20e3, 0, VDD)
    assert result["ideal"] == pytest.approx(192.0, rel=1e-6)
    assert result["peak_cell_v"] == pytest.approx(0.07)
    assert result["supply_ua"] == pytest.approx(4.5, rel=1e-3)
    assert result["conversion_us"] == pytest.approx(461.0, abs=0.2)


def test_range_b_factor():
    result = measure_conversion(conversion(19), 2e6, 1, VDD)
    assert result["ideal"] == pytest.approx(19.2, rel=1e-6)


def test_peak_before_start_is_only_in_the_whole_run():
    vectors = conversion(100)
    vectors["v(bl0)"][10] = 0.3
    result = measure_conversion(vectors, 38.4e3, 0, VDD)
    assert result["peak_cell_v"] == pytest.approx(0.06)
    assert result["peak_cell_run_v"] == pytest.approx(0.3)


def test_negative_peak_counts():
    result = measure_conversion(conversion(100, peak=-0.09), 38e3, 0, VDD)
    assert result["peak_cell_v"] == pytest.approx(0.09)


def test_peak_of_the_cell_read():
    vectors = conversion(100, peak=0.07, cell=2)
    vectors["v(bl0)"][1700] = 0.4
    vectors["v(bl3)"][1700] = -0.5
    result = measure_conversion(vectors, 38.4e3, 0, VDD, cell=2)
    assert result["peak_cell_v"] == pytest.approx(0.07)
    assert result["peak_cell_run_v"] == pytest.approx(0.07)
    assert measure_conversion(vectors, 38.4e3, 0, VDD)["peak_cell_v"] == pytest.approx(0.4)
    assert measure_conversion(vectors, 38.4e3, 0, VDD, cell=3)["peak_cell_v"] == pytest.approx(0.5)


@pytest.mark.parametrize("cell", [4, -1, "x", 2.5, ""])
def test_cell_outside_the_column_fails(cell):
    with pytest.raises(MeasurementError, match="cell"):
        measure_conversion(conversion(100), 38.4e3, 0, VDD, cell=cell)


def test_missing_bitline_fails():
    vectors = conversion(100)
    del vectors["v(bl1)"]
    with pytest.raises(MeasurementError, match=r"v\(bl1\)"):
        measure_conversion(vectors, 38.4e3, 0, VDD, cell=1)


def test_swapped_integration_polarity_fails():
    with pytest.raises(MeasurementError, match="polarity"):
        measure_conversion(conversion(100, polarity=-1.0), 38.4e3, 0, VDD)


def test_unfinished_conversion_fails():
    vectors = conversion(100)
    vectors["v(done)"][:] = 0.0
    with pytest.raises(MeasurementError, match="DONE"):
        measure_conversion(vectors, 38.4e3, 0, VDD)


def test_span_runs_from_the_last_start():
    # a first START at 21 us whose conversion a power-down cut short, and a second at 101 us
    vectors = conversion(100)
    vectors["v(start)"][(vectors["time"] > 100.6e-6) & (vectors["time"] < 101.6e-6)] = VDD
    result = measure_conversion(vectors, 38.4e3, 0, VDD)
    assert result["conversion_us"] == pytest.approx(390 - 101, abs=0.2)


def test_start_after_the_last_done_fails():
    vectors = conversion(100)
    vectors["v(start)"][vectors["time"] > 500e-6] = VDD
    with pytest.raises(MeasurementError, match="after the last START"):
        measure_conversion(vectors, 38.4e3, 0, VDD)


def test_no_start_fails():
    vectors = conversion(100)
    vectors["v(start)"][:] = 0.0
    with pytest.raises(MeasurementError, match="START never rose"):
        measure_conversion(vectors, 38.4e3, 0, VDD)


def test_mid_rail_bit_fails():
    vectors = conversion(100)
    vectors["v(code3)"][:] = 0.9
    with pytest.raises(MeasurementError, match="code3"):
        measure_conversion(vectors, 38.4e3, 0, VDD)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    path = tmp_path / "convert.raw"
    write_raw(path, conversion(61), binary=binary)
    assert measure_conversion(read_raw(path), 63e3, 0, VDD)["code"] == 61


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "convert.raw"
    write_raw(path, conversion(61))
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(SimulationError):
        read_raw(path)


def test_garbled_ascii_raw_fails(tmp_path):
    path = tmp_path / "convert.raw"
    write_raw(path, conversion(61), binary=False)
    text = path.read_text().replace("e-", "x-", 5)
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_raw(path)


def test_missing_raw_fails(tmp_path, capsys):
    assert main(["convert", "--raw", str(tmp_path / "none.raw"), "--rcell", "47k", "--range-b", "0",
                 "--vdd", "1.8"]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "convert.raw"
    write_raw(path, conversion(61))
    assert main(["convert", "--raw", str(path), "--rcell", "63k", "--range-b", "0", "--vdd", "1.8"]) == 0
    assert "code = 61" in capsys.readouterr().out


def test_command_cell_from_option_and_environment(tmp_path, capsys, monkeypatch):
    path = tmp_path / "convert.raw"
    write_raw(path, conversion(61, peak=0.08, cell=2))
    given = ["convert", "--raw", str(path), "--rcell", "63k", "--range-b", "0", "--vdd", "1.8"]
    assert main(given + ["--cell", "2"]) == 0
    assert "peak_cell_v = 0.08" in capsys.readouterr().out

    # signoff spells the cell as a number, and the option wins over it
    monkeypatch.setenv("SIGNOFF_CELL", "2.0")
    assert main(given) == 0
    assert "peak_cell_v = 0.08" in capsys.readouterr().out
    assert main(given + ["--cell", "0"]) == 0
    assert "peak_cell_v = 0\n" in capsys.readouterr().out

    monkeypatch.setenv("SIGNOFF_CELL", "4")
    assert main(given) == 1
    assert "0, 1, 2 and 3" in capsys.readouterr().err


@pytest.mark.parametrize("text, ohms", [("47k", 47e3), ("1.2M", 1.2e6), ("2meg", 2e6), ("500ohm", 500.0),
                                        ("20kOhm", 20e3)])
def test_resistance_units(text, ohms):
    assert parse_resistance(text) == pytest.approx(ohms)


@pytest.mark.parametrize("text", ["47000", "abc", "1.2m", "-3k", "4x"])
def test_bad_resistance_refused(text):
    with pytest.raises(UnitError):
        parse_resistance(text)


def test_spice_spelling():
    assert spice_resistance(1.2e6) == "1.2meg"
    assert spice_resistance(47e3) == "47k"


def test_back_to_back_known_codes():
    result = measure_back_to_back(back_to_back(255, 1, 25), 150e3, VDD)
    assert (result["first_code"], result["first_over"]) == (255, 1)
    assert (result["second_code"], result["second_done"]) == (25, 1)
    assert result["second_ideal"] == pytest.approx(25.6)
    assert result["second_error_pct"] == pytest.approx(100 * (0.6 - 1) / 25.6)


def test_back_to_back_wrong_second_code_shows():
    result = measure_back_to_back(back_to_back(255, 1, 50), 150e3, VDD)
    assert result["second_error_pct"] > 3


def test_back_to_back_short_run_fails():
    vectors = back_to_back(255, 1, 25)
    keep = vectors["time"] < 700e-6
    with pytest.raises(MeasurementError, match="before the second read"):
        measure_back_to_back({name: values[keep] for name, values in vectors.items()}, 150e3, VDD)


def test_back_to_back_command(tmp_path, capsys):
    path = tmp_path / "back_to_back.raw"
    write_raw(path, back_to_back(255, 1, 25))
    assert main(["back_to_back", "--raw", str(path), "--rcell", "150k", "--vdd", "1.8"]) == 0
    assert "second_code = 25" in capsys.readouterr().out
