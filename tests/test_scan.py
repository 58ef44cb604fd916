"""The scan measurement on synthetic scans with known answers."""

import pytest

from daesense.measure import MeasurementError, in_range, main, measure_scan
from daesense.spice import SimulationError, read_raw
from synthetic import VDD, write_raw
from synthetic_scan import DONE_AT, START_EDGE, fall, scan

# range B: 19.2, over range, open and 192 (ideal codes at 60 kOhm)
MIXED = [2e6, 20e3, 1e9, 200e3]
MIXED_REGISTERS = [(19, 0, 0), (255, 1, 0), (0, 0, 0), (192, 0, 0)]


def test_registers_through_raddr():
    result = measure_scan(scan(MIXED_REGISTERS), MIXED, 1, VDD)

    # cells 1 and 2 differ, so a swapped RADDR bit shows, and DONE rises just before a step where
    # RADDR passes through 2 for 40 ns while CODE still shows register 3
    assert [result[f"code{cell}"] for cell in range(4)] == [19, 255, 0, 192]
    assert [result[f"over{cell}"] for cell in range(4)] == [0, 1, 0, 0]
    assert [result[f"err{cell}"] for cell in range(4)] == [0, 0, 0, 0]
    assert [result[f"ideal{cell}"] for cell in range(4)] == pytest.approx([19.2, 1920, 0.0384, 192])
    assert result["error_pct"] == pytest.approx(100 * (0 - 1) / 192)
    assert result["flag_misses"] == 0
    assert result["rref_kohm"] == pytest.approx(60)
    assert result["scan_us"] == pytest.approx((DONE_AT - START_EDGE) * 1e6, abs=0.02)


def test_swapped_raddr_vectors_swap_cells_1_and_2():
    vectors = scan(MIXED_REGISTERS)
    vectors["v(raddr0)"], vectors["v(raddr1)"] = vectors["v(raddr1)"], vectors["v(raddr0)"]
    result = measure_scan(vectors, MIXED, 1, VDD)
    assert (result["code1"], result["code2"]) == (0, 255)
    assert (result["code0"], result["code3"]) == (19, 192)


def test_ideal_follows_the_reference_copy():
    result = measure_scan(scan(MIXED_REGISTERS, rref=61e3), MIXED, 1, VDD)
    assert result["ideal3"] == pytest.approx(64 * 10 * 61e3 / 200e3)


def test_no_whole_window_after_done_fails():
    with pytest.raises(MeasurementError, match="never names cell 1"):
        measure_scan(scan(MIXED_REGISTERS, end=DONE_AT + 2e-6), MIXED, 1, VDD)


def test_done_never_rising_fails():
    vectors = scan(MIXED_REGISTERS)
    vectors["v(done)"][vectors["time"] > START_EDGE] = 0.0
    with pytest.raises(MeasurementError, match="DONE never rose"):
        measure_scan(vectors, MIXED, 1, VDD)


# range A: ideal codes 192, 60.95, 19.2 and 81.70
RANGE_A = [20e3, 63e3, 200e3, 47e3]


@pytest.mark.parametrize("codes, worst", [
    ([196, 61, 18, 82], 100 * 3 / 192),
    ([192, 61, 17, 82], 100 * 1.2 / 19.2),
    ([192, 61, 19, 82], 100 * -1 / 192),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_range(codes, worst, order):
    registers = [(code, 0, 0) for code in codes][::order]
    result = measure_scan(scan(registers), RANGE_A[::order], 0, VDD)
    assert result["error_pct"] == pytest.approx(worst)


def test_cells_out_of_range_leave_the_error():
    result = measure_scan(scan([(19, 0, 0), (255, 1, 0), (2, 0, 0), (19, 0, 0)]), [2e6, 20e3, 5e6, 2e6], 1, VDD)
    assert result["error_pct"] == pytest.approx(100 * -0.8 / 19.2)


def test_no_cell_in_range_fails():
    registers = [(255, 1, 0), (255, 1, 0), (0, 0, 0), (0, 0, 0)]
    with pytest.raises(MeasurementError, match="no cell lies in range B"):
        measure_scan(scan(registers), [20e3, 20e3, 1e9, 1e9], 1, VDD)


def test_range_ends_with_tolerance():
    assert in_range(19.85e3, 0) and in_range(201.9e3, 0)
    assert not in_range(19.7e3, 0) and not in_range(203e3, 0)
    assert in_range(198.5e3, 1) and in_range(2.019e6, 1)
    assert not in_range(197e3, 1) and not in_range(2.03e6, 1)


@pytest.mark.parametrize("changes, misses", [
    ({2: (3, 0, 0)}, 1),
    ({2: (0, 1, 0)}, 1),
    ({1: (255, 0, 0)}, 1),
    ({1: (254, 1, 0)}, 1),
    ({1: (255, 1, 1)}, 1),
    ({0: (19, 0, 1)}, 1),
    ({3: (192, 1, 0)}, 1),
    ({1: (255, 0, 0), 2: (0, 0, 1)}, 2),
])
def test_flag_misses(changes, misses):
    registers = [changes.get(cell, register) for cell, register in enumerate(MIXED_REGISTERS)]
    assert measure_scan(scan(registers), MIXED, 1, VDD)["flag_misses"] == misses


def test_cell_between_range_and_open_has_no_flag_rule():
    # 5 MOhm in range B is below the range, neither over range nor open
    registers = [(7, 0, 0), (255, 1, 0), (0, 0, 0), (192, 0, 0)]
    result = measure_scan(scan(registers), [5e6, 20e3, 1e9, 200e3], 1, VDD)
    assert result["flag_misses"] == 0


@pytest.mark.parametrize("first, second", [(0.07, 0.08), (0.08, 0.07)])
def test_selected_peak_is_the_largest(first, second):
    result = measure_scan(scan(MIXED_REGISTERS, selected_bumps=[(1, first), (2, second)]), MIXED, 1, VDD)
    assert result["peak_selected_v"] == pytest.approx(0.08)
    assert result["peak_unselected_v"] == pytest.approx(0.0)


def test_negative_selected_peak_counts():
    result = measure_scan(scan(MIXED_REGISTERS, selected_bumps=[(3, -0.09)]), MIXED, 1, VDD)
    assert result["peak_selected_v"] == pytest.approx(0.09)


def test_deselect_edge_counts_as_selected():
    # a spike 50 ns after the fall belongs to the selected figure, one at 150 ns to the unselected
    bumps = [(0, fall(0) + 50e-9, 0.3), (0, fall(0) + 150e-9, 0.02)]
    result = measure_scan(scan(MIXED_REGISTERS, bumps=bumps), MIXED, 1, VDD)
    assert result["peak_unselected_v"] == pytest.approx(0.02)
    assert result["peak_selected_v"] == pytest.approx(0.3)


@pytest.mark.parametrize("during, after_fall", [(0.07, 0.09), (0.09, 0.07)])
def test_selected_peak_over_selection_and_deselect_edge(during, after_fall):
    result = measure_scan(scan(MIXED_REGISTERS, selected_bumps=[(2, during)],
                               bumps=[(1, fall(1) + 90e-9, after_fall)]), MIXED, 1, VDD)
    assert result["peak_selected_v"] == pytest.approx(0.09)
    assert result["peak_unselected_v"] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0.03, -0.04), (-0.04, 0.03)])
def test_unselected_peak_is_the_largest(first, second):
    bumps = [(1, fall(1) + 5e-6, first), (2, fall(2) + 5e-6, second)]
    result = measure_scan(scan(MIXED_REGISTERS, bumps=bumps), MIXED, 1, VDD)
    assert result["peak_unselected_v"] == pytest.approx(0.04)


def test_peaks_belong_to_their_own_bitline_and_span():
    # bl2 moves while cell 1 is selected, before cell 2 was ever selected; bl3 moves just after
    # START; bl1 moves before START and after DONE, which neither peak sees
    bumps = [(2, 40e-6, 0.09), (3, 22e-6, 0.011), (1, 15e-6, 0.5), (1, DONE_AT + 2e-6, 0.6)]
    result = measure_scan(scan(MIXED_REGISTERS, bumps=bumps), MIXED, 1, VDD)
    assert result["peak_unselected_v"] == pytest.approx(0.09)
    assert result["peak_selected_v"] == pytest.approx(0.05)


def test_selections_outside_the_scan_are_left_out():
    vectors = scan(MIXED_REGISTERS, bumps=[(0, 13e-6, 0.5), (2, DONE_AT + 5e-6, 0.4)])
    time = vectors["time"]
    vectors["v(xdut.xcore.sel_cell0)"][(time > 12e-6) & (time < 15e-6)] = VDD
    vectors["v(xdut.xcore.sel_cell2)"][(time > DONE_AT + 4e-6) & (time < DONE_AT + 6e-6)] = VDD
    result = measure_scan(vectors, MIXED, 1, VDD)
    assert result["peak_selected_v"] == pytest.approx(0.05)
    assert result["peak_unselected_v"] == pytest.approx(0.0)


def test_never_selected_cell_fails():
    vectors = scan(MIXED_REGISTERS)
    vectors["v(xdut.xcore.sel_cell3)"][:] = 0.0
    with pytest.raises(MeasurementError, match="cell 3 is never selected"):
        measure_scan(vectors, MIXED, 1, VDD)


@pytest.mark.parametrize("name", ["v(xdut.xcore.sel_cell2)", "v(raddr1)", "v(bl3)", "v(code5)", "i(vrf_copy)"])
def test_missing_vector_fails(name):
    vectors = scan(MIXED_REGISTERS)
    del vectors[name]
    with pytest.raises(MeasurementError, match=name.replace("(", r"\(").replace(")", r"\)")):
        measure_scan(vectors, MIXED, 1, VDD)


def test_mid_rail_code_bit_fails():
    vectors = scan(MIXED_REGISTERS)
    vectors["v(code6)"][vectors["time"] > DONE_AT] = 0.9
    with pytest.raises(MeasurementError, match="code6"):
        measure_scan(vectors, MIXED, 1, VDD)


ARGUMENTS = ["--rcell0", "2M", "--rcell1", "20k", "--rcell2", "1000meg", "--rcell3", "200k", "--range-b", "1",
             "--vdd", "1.8"]


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "scan.raw"
    write_raw(path, scan(MIXED_REGISTERS))
    assert main(["scan", "--raw", str(path)] + ARGUMENTS) == 0
    out = capsys.readouterr().out
    for line in ["code1 = 255", "over1 = 1", "code2 = 0", "ideal3 = 192", "flag_misses = 0", "error_pct = -0.520833"]:
        assert f"{line}\n" in out


def test_command_from_signoff_environment(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "scan.raw", scan(MIXED_REGISTERS))
    values = {"DIR": str(tmp_path), "VDD": "1.8", "RANGE_B": "1.0", "RCELL0": "2meg", "RCELL1": "20k",
              "RCELL2": "1000meg", "RCELL3": "200k"}
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert main(["scan"]) == 0
    assert "code0 = 19\n" in capsys.readouterr().out


def test_command_without_a_resistance_fails(tmp_path, capsys):
    path = tmp_path / "scan.raw"
    write_raw(path, scan(MIXED_REGISTERS))
    assert main(["scan", "--raw", str(path)] + ARGUMENTS[2:]) == 1
    assert "SIGNOFF_RCELL0" in capsys.readouterr().err


def test_truncated_raw_fails(tmp_path, capsys):
    path = tmp_path / "scan.raw"
    write_raw(path, scan(MIXED_REGISTERS))
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(SimulationError):
        read_raw(path)
    assert main(["scan", "--raw", str(path)] + ARGUMENTS) == 1
    assert "scan measurement failed" in capsys.readouterr().err


def test_garbled_header_fails(tmp_path, capsys):
    path = tmp_path / "scan.raw"
    write_raw(path, scan(MIXED_REGISTERS))
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    assert main(["scan", "--raw", str(path)] + ARGUMENTS) == 1
    assert "point count" in capsys.readouterr().err
