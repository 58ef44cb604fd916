"""The parameter bench's measurements on waveforms and logs with known answers."""

import math

import numpy as np
import pytest

from daesense import parameters as pm
from daesense.spice import SimulationError, read_raw
from synthetic import write_raw
from synthetic_sequence import TRUTH, VDD, expected, schedule, sequence


# Straight lines, steps and crossings

def test_line_fit_known_slope():
    time = np.linspace(0, 10e-6, 1001)
    slope, value = pm.line_fit(time, 0.3 - 2.5e3 * time, 2e-6, 8e-6, "line")
    assert slope == pytest.approx(-2.5e3, rel=1e-9)
    assert value == pytest.approx(0.3 - 2.5e3 * 2e-6, rel=1e-9)


@pytest.mark.parametrize("step", [1e-3, -1e-3, 2e-3])
def test_step_between_different_slopes(step):
    time = np.arange(0, 20e-6, 10e-9)
    edge = 10e-6
    signal = np.where(time < edge, 0.4 - 2.5e3 * time, 0.4 - 2.5e3 * edge + step + 4e3 * (time - edge))
    assert pm.step_at(time, signal, edge, 0.0, 20e-6) == pytest.approx(step, abs=1e-9)


def test_step_across_two_edges():
    time = np.arange(0, 20e-6, 10e-9)
    signal = np.where(time < 8e-6, 2e3 * time, 2e3 * 8e-6) + np.where(time >= 9e-6, -0.5e-3, 0.0)
    assert pm.step_at(time, signal, 8e-6, 0.0, 20e-6, last=9e-6) == pytest.approx(-0.5e-3, abs=1e-9)


def test_step_without_room_fails():
    time = np.arange(0, 20e-6, 10e-9)
    with pytest.raises(pm.ParameterError, match="no room"):
        pm.step_at(time, time, 10e-6, 9.5e-6, 20e-6)


def test_crossings_in_each_direction():
    time = np.linspace(0, 4e-6, 401)
    signal = np.sin(2 * math.pi * time / 2e-6)
    falls = pm.crossings(time, signal, 0.0, rising=False)
    rises = pm.crossings(time, signal, 0.5, rising=True)
    assert falls[0] == pytest.approx(1e-6, abs=1e-10)
    assert rises[0] == pytest.approx(2e-6 / 12, abs=2e-9)
    with pytest.raises(pm.ParameterError, match="no fall"):
        pm.first_crossing(time, signal, 2.0, False, 0, 4e-6, "CMP")


def test_comparator_delay_sign():
    assert pm.comparator_delay(0.437, 0.437 - 2.5e-3, -2.5e3) == pytest.approx(1e-6)
    assert pm.comparator_delay(0.437, 0.437 + 0.5e-3, -2.5e3) == pytest.approx(-0.2e-6)
    with pytest.raises(pm.ParameterError):
        pm.comparator_delay(0.437, 0.43, 2.5e3)


def test_settle_time_constant():
    assert pm.settle_time_constant(-0.01, -0.01 * math.exp(-4), 8e-6) == pytest.approx(2e-6)
    assert pm.settle_time_constant(0.01, -1e-4, 8e-6) == 0.0
    assert pm.settle_time_constant(1e-3, 1e-6, 8e-6) == 0.0


# The sequence run

@pytest.fixture(scope="module")
def measured():
    vectors, plan = sequence()
    return pm.sequence_figures(vectors, plan, VDD, TRUTH["integrate_amps"], TRUTH["reference_amps"])


def test_sequence_comparator(measured):
    assert measured["trip"] == pytest.approx(TRUTH["trip"], abs=5e-6)
    assert measured["hysteresis"] == pytest.approx(TRUTH["hysteresis"], abs=1e-5)
    assert measured["park_delay"] == pytest.approx(TRUTH["park_delay"], abs=5e-9)
    assert measured["deint_delay"] == pytest.approx(TRUTH["deint_delay"], abs=5e-9)
    assert measured["park_slope"] == pytest.approx(TRUTH["park_slope"], rel=1e-6)
    assert measured["deint_slope"] == pytest.approx(TRUTH["reference_amps"] / TRUTH["deint_farads"], rel=1e-6)


def test_sequence_capacitances(measured):
    assert measured["farads"] == pytest.approx(TRUTH["farads"], rel=1e-6)
    assert measured["integrate_farads"] == pytest.approx(TRUTH["integrate_farads"], rel=1e-6)
    assert measured["deint_farads"] == pytest.approx(TRUTH["deint_farads"], rel=1e-6)


def test_sequence_steps(measured):
    for name, step in TRUTH["steps"].items():
        assert measured["steps"][name] == pytest.approx(step, abs=2e-7), name
    assert measured["injected"] == pytest.approx(expected()["injected"], rel=1e-3)


def test_sequence_hold(measured):
    assert measured["hold_droop"] == pytest.approx(expected()["hold_droop"], rel=1e-6)
    plan = schedule()
    start, end = plan.deint - 0.5e-6, plan.deint - 0.1e-6
    tau, first = TRUTH["settle_seconds"], TRUTH["settle_start"]
    window = first * tau * (math.exp(-(start - plan.release) / tau) - math.exp(-(end - plan.release) / tau)) / (end - start)
    assert measured["settle_residual"] == pytest.approx(window, rel=1e-3)
    assert measured["settle_seconds"] == pytest.approx(tau, rel=2e-3)


def test_sequence_doubled_delay_is_seen():
    truth = dict(TRUTH, deint_delay=3e-6)
    vectors, plan = sequence(truth)
    result = pm.sequence_figures(vectors, plan, VDD, TRUTH["integrate_amps"], TRUTH["reference_amps"])
    assert result["deint_delay"] == pytest.approx(3e-6, abs=5e-9)
    assert result["park_delay"] == pytest.approx(1e-6, abs=5e-9)


def test_sequence_swapped_integration_fails():
    vectors, plan = sequence()
    window = (vectors["time"] > plan.integrate) & (vectors["time"] < plan.settle_ref)
    vectors["v(int)"][window] = 2 * vectors["v(int)"][window][0] - vectors["v(int)"][window]
    with pytest.raises(pm.ParameterError):
        pm.sequence_figures(vectors, plan, VDD, TRUTH["integrate_amps"], TRUTH["reference_amps"])


def test_sequence_comparator_stuck_high_fails():
    vectors, plan = sequence()
    vectors["v(cmp)"][:] = VDD
    with pytest.raises(pm.ParameterError, match="CMP"):
        pm.sequence_figures(vectors, plan, VDD, TRUTH["integrate_amps"], TRUTH["reference_amps"])


def test_sequence_short_or_incomplete_run_fails():
    vectors, plan = sequence()
    short = {name: values[: len(values) // 2] for name, values in vectors.items()}
    with pytest.raises(pm.ParameterError, match="ends at"):
        pm.sequence_figures(short, plan, VDD, TRUTH["integrate_amps"], TRUTH["reference_amps"])
    del vectors["v(xmirror.ng)"]
    with pytest.raises(pm.ParameterError, match="saved no"):
        pm.sequence_figures(vectors, plan, VDD, TRUTH["integrate_amps"], TRUTH["reference_amps"])


def test_sequence_from_a_raw_file(tmp_path):
    vectors, plan = sequence()
    write_raw(tmp_path / "sequence.raw", vectors)
    result = pm.sequence_figures(read_raw(tmp_path / "sequence.raw"), plan, VDD, TRUTH["integrate_amps"],
                                 TRUTH["reference_amps"])
    assert result["park_delay"] == pytest.approx(TRUTH["park_delay"], abs=5e-9)


def test_garbled_sequence_raw_fails(tmp_path):
    vectors, _ = sequence()
    path = tmp_path / "sequence.raw"
    write_raw(path, vectors)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(SimulationError):
        read_raw(path)
    with pytest.raises(SimulationError, match="missing"):
        read_raw(tmp_path / "none.raw")


def test_schedule_order():
    plan = schedule()
    times = [plan.park, plan.park_stop, plan.settle_cell, plan.integrate, plan.settle_ref, plan.release,
             plan.deint, plan.deint_stop, plan.reset, plan.ramp_down, plan.ramp_up, plan.ramp_end, plan.stop]
    assert times == sorted(times)
    assert plan.integrate - plan.settle_cell == pytest.approx(32e-6)
    assert plan.settle_ref - plan.integrate == pytest.approx(64e-6)
    assert plan.deint - plan.settle_ref == pytest.approx(16e-6)


def test_pwl_edges():
    text = pm.pwl([(0, 0), (1e-6, 1), (3e-6, 0)], 1.8)
    assert text == "pwl(0 0 1e-06 0 1.002e-06 1.8 3e-06 1.8 3.002e-06 0)"


# Leakage

def test_leakage_known_currents():
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 10e-6, -3e-12, 12e-12)
    current[(time > 10e-6) & (time < 10.2e-6)] = 1e-6
    levels = pm.leakage_figures({"time": time, "i(vhold)": current})
    assert levels[0] == (0.0, pytest.approx(-3e-12))
    assert levels[1] == (0.5, pytest.approx(12e-12))
    with pytest.raises(pm.ParameterError, match="ended early"):
        pm.leakage_figures({"time": time[:500], "i(vhold)": current[:500]})
    with pytest.raises(pm.ParameterError, match="i\\(vhold\\)"):
        pm.leakage_figures({"time": time})


# Operating points

def nominal_values(ratio=1.0, sign=1.0, read=0.05, leak=10e-12, column=7e-12):
    values = {}
    for point in pm.operating_points():
        k = pm.range_factor(point.range_b)
        on_cell = point.state is pm.CELL_PATH
        load = read / (point.rcell if on_cell else 60e3)
        gain = -1 / 16 if point.state is pm.REFERENCE_PATH else k / 16 * ratio
        values.update({
            f"{point.name}_i_int": sign * gain * (load + leak),
            f"{point.name}_i_clamp": load + leak,
            f"{point.name}_i_column": (load if on_cell else 0.0) + column,
            f"{point.name}_i_cell": load if on_cell else 1e-13,
            f"{point.name}_i_ref": load if not on_cell else 1e-13,
            f"{point.name}_v_cell": read if on_cell else 0.0,
            f"{point.name}_v_ref": read if not on_cell else 0.0,
            f"{point.name}_v_trip": 0.446,
            f"{point.name}_v_pre": 0.512,
            f"{point.name}_v_int": 0.446 + point.level,
            f"{point.name}_i_copy": -0.05 / 60e3,
        })
    return values


def test_gains_known_ratio():
    points = pm.gains(nominal_values(ratio=1.02), 1.8)
    assert points["ref_a0"]["gain"] == pytest.approx(1 / 16)
    assert points["cell_b2"]["gain"] == pytest.approx(10 / 16 * 1.02)
    assert points["ref_a0"]["copy_ohms"] == pytest.approx(60e3)
    ratios = pm.path_gain_ratios(points)
    assert all(value == pytest.approx(1.02) for value in ratios.values())


def test_gains_leakage_beside_the_load():
    points = pm.gains(nominal_values(ratio=1.0, leak=30e-12, column=12e-12), 1.8)
    assert points["cell_b2"]["leak_amps"] == pytest.approx(30e-12, rel=1e-3)
    assert points["cell_b2"]["column_amps"] == pytest.approx(12e-12, rel=1e-3)
    assert points["ref_a1"]["column_amps"] == pytest.approx(12e-12, rel=1e-3)
    # the gain is the mirror's, from the clamp's current, so the leakage does not move it
    assert points["cell_b2"]["gain"] == pytest.approx(10 / 16)


def test_gains_clamp_far_from_its_load_fails():
    with pytest.raises(pm.ParameterError, match="clamp carries"):
        pm.gains(nominal_values(leak=5e-9), 1.8)


def test_gains_swapped_sign_fails():
    with pytest.raises(pm.ParameterError, match="wrong sign"):
        pm.gains(nominal_values(sign=-1.0), 1.8)


def test_gains_doubled_fails():
    with pytest.raises(pm.ParameterError, match="far from"):
        pm.gains(nominal_values(ratio=2.0), 1.8)


def test_gains_without_read_bias_fails():
    with pytest.raises(pm.ParameterError, match="read bias"):
        pm.gains(nominal_values(read=0.2), 1.8)


def test_printed_values():
    log = "Doing analysis\nref_a0_i_int = -5.2e-08\nref_a0_v_trip = 4.46e-01\nNote: done\n"
    assert pm.printed_values(log, ["ref_a0_i_int"]) == {"ref_a0_i_int": -5.2e-08}
    with pytest.raises(pm.ParameterError, match="printed no"):
        pm.printed_values(log, ["ref_a0_i_int", "cell_a0_i_int"])
    with pytest.raises(pm.ParameterError, match="printed no"):
        pm.printed_values("ref_a0_i_int = garbled\n", ["ref_a0_i_int"])


def test_gains_deck_names_every_point():
    corner = pm.Corner("tt", "/tmp/header.spice", "/tmp/cells.spice", 1.8, 27.0)
    text = pm.gains_deck(corner)
    assert text.count("\nop\n") == len(pm.operating_points())
    for name in pm.op_names():
        assert f"print {name}\n" in text
    assert "alter vl_rb dc=1.8" in text and "alter ncell0 rread=2e+06" in text


# Netlist and environment

NETLIST = """* daesense_ota, extracted by Magic
.subckt daesense_ota vdd vss inp inn out ib
X0 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt daesense_reference rf vss
XSEG rf vss vss sky130_fd_pr__res_xhigh_po_0p69 L=6.34
.ends daesense_reference
.subckt daesense_bias vdd vss
B1 vdd vss i=1u
.ends daesense_bias
"""


def test_check_netlist():
    blocks = {"daesense_ota": "mos", "daesense_reference": "res_xhigh_po"}
    assert pm.check_netlist(NETLIST, blocks) == {"daesense_ota": "extracted", "daesense_reference": "schematic"}
    with pytest.raises(pm.ParameterError, match="holds no transistor"):
        pm.check_netlist(NETLIST, {"daesense_bias": "mos"})
    with pytest.raises(pm.ParameterError, match="no subcircuit daesense_mirror"):
        pm.check_netlist(NETLIST, {"daesense_mirror": "mos"})


def test_mismatch_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = pm.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=7\n" in text and "MC_PR_SWITCH=0" in text
    with pytest.raises(pm.ParameterError):
        pm.mismatch_header("* no switch\n", 7)


def test_corner_from_environment(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("*")
    netlist.write_text("*")
    environment = {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0"}
    corner = pm.Corner.from_environment(environment)
    assert corner.vdd == 1.62 and corner.temperature == 0.0
    with pytest.raises(pm.ParameterError, match="SIGNOFF_NETLIST"):
        pm.Corner.from_environment({key: value for key, value in environment.items() if key != "SIGNOFF_NETLIST"})
    with pytest.raises(pm.ParameterError, match="missing"):
        pm.Corner.from_environment(dict(environment, SIGNOFF_HEADER=str(tmp_path / "none")))


def test_workers(monkeypatch):
    monkeypatch.setenv(pm.WORKERS_VARIABLE, "3")
    assert pm.workers() == 3
    monkeypatch.setenv(pm.WORKERS_VARIABLE, "three")
    with pytest.raises(pm.ParameterError):
        pm.workers()
    monkeypatch.delenv(pm.WORKERS_VARIABLE)
    assert pm.workers() >= 1


def test_parameter_bench_without_its_folder_fails(monkeypatch, capsys):
    import importlib.util

    from daesense import ROOT
    spec = importlib.util.spec_from_file_location("model_parameters", ROOT / "benches" / "model_parameters.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
