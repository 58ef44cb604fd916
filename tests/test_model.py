"""The model's scale and its conversion against figures worked out by hand."""

import math

import pytest

from daesense.model import (DESIGN, FLOAT_CLOCKS, HOLD_CLOCKS, Parameters, RangePath, controller_code, convert,
                            ideal_code, interpolate, silicon_reference, with_path)


def test_low_end_codes():
    assert ideal_code(60e3, 20e3, 0) == pytest.approx(192.0)
    assert ideal_code(60e3, 200e3, 1) == pytest.approx(192.0)
    assert ideal_code(60e3, 2e6, 1) == pytest.approx(19.2)


def test_reference_at_its_nominal_temperature():
    assert silicon_reference(0, 25.0) == pytest.approx(60e3)
    assert silicon_reference(1, 25.0) == pytest.approx(69e3)
    assert silicon_reference(-1, 25.0) == pytest.approx(51e3)


def test_reference_temperature_coefficient():
    # tc1 = -1.47e-3 - 5e-7 x 2300 = -2.62e-3 per K at the high corner; 25 K colder adds 6.7%
    assert silicon_reference(1, 0.0) / silicon_reference(1, 25.0) == pytest.approx(1.06719, rel=1e-5)


def test_highest_silicon_code_leaves_headroom():
    worst = max(ideal_code(silicon_reference(corner, temperature), 20e3, 0)
                for corner in (-1, 0, 1) for temperature in (0.0, 27.0, 70.0))
    assert worst == pytest.approx(235.6, abs=0.1)
    assert worst <= 250


# One conversion, term by term

CLOCK = 1e-6


def flat(range_b=0, **changes):
    """A front end with round numbers: 800 nA of reference, 20 pF, gains of exactly k/16 and 1/16."""
    k = 10 if range_b else 1
    path = RangePath(cell_gains=((1e-9, k / 16), (1e-5, k / 16)), reference_gains=((0.0, 1 / 16), (1.0, 1 / 16)),
                     integrate_farads=20e-12, deint_farads=20e-12, park_delay_seconds=1e-6,
                     deint_delay_seconds=1e-6)
    parameters = Parameters(rref_ohms=62.5e3, read_volts=0.05, integrator_farads=20e-12, clock_seconds=CLOCK,
                            trip_volts=0.44, precharge_volts=0.51, comparator_delay_seconds=1e-6,
                            reference_read_volts=0.05, reference_amps=0.8e-6, hysteresis_volts=0.008,
                            ranges={0: path, 1: path})
    return with_path(parameters, range_b, **changes) if changes else parameters


@pytest.mark.parametrize("fall, code, over", [
    (-1e-6, 0, False), (0.3e-6, 0, False), (0.7e-6, 1, False), (10.4e-6, 10, False), (10.6e-6, 11, False),
    (100.49e-6, 100, False), (100.51e-6, 101, False), (254.6e-6, 255, False), (255.2e-6, 255, True)])
def test_controller_rounds_and_saturates(fall, code, over):
    assert controller_code(fall, CLOCK) == (code, over)


def test_controller_matches_testbench_mapping():
    # the controller's bench expects floor(count + 0.5), and 255 with OVER from 255 clocks on
    for count in (0.2, 5.49, 5.51, 61.0, 191.7, 254.4):
        assert controller_code(count * CLOCK, CLOCK) == (math.floor(count + 0.5), False)


def test_design_values_give_the_ideal_code():
    for rcell, range_b, code in ((20e3, 0, 192), (47e3, 0, 82), (200e3, 0, 19), (200e3, 1, 192), (2e6, 1, 19)):
        result = convert(rcell, range_b, DESIGN)
        assert result.code == code and not result.over
        assert result.count == pytest.approx(result.ideal, rel=1e-12)


def test_terms_add_up_to_the_count():
    parameters = flat(0, injected_coulombs=30e-15, settle_residual=-0.01, settle_seconds=2e-6)
    parameters = Parameters(**{**parameters.__dict__, "int_leakage": ((0.0, 2e-12), (0.5, 20e-12))})
    result = convert(47e3, 0, parameters)
    assert sum(result.terms.values()) == pytest.approx(result.count, rel=1e-12)


def test_flat_front_end_by_hand():
    # 1 uA of cell current: 64 us x 62.5 nA on 20 pF is 200 mV; 50 nA of reference falls 2.5 mV/us
    result = convert(50e3, 0, flat())
    assert result.ideal == pytest.approx(80.0)
    assert result.count == pytest.approx(80.0, abs=1e-9)
    assert result.code == 80


def test_path_gain_ratio_by_hand():
    parameters = flat(0, cell_gains=((1e-9, 1.01 / 16), (1e-5, 1.01 / 16)))
    assert convert(50e3, 0, parameters).count == pytest.approx(80.8)


def test_level_dependence_interpolates_in_log_current():
    # 1 uA lies half way between 100 nA and 10 uA on a log scale
    parameters = flat(0, cell_gains=((1e-7, 1 / 16), (1e-5, 1.02 / 16)))
    assert convert(50e3, 0, parameters).count == pytest.approx(80 * 1.01)
    assert interpolate(((1e-7, 1.0), (1e-5, 2.0)), 1e-9, logarithmic=True) == 1.0


def test_clamp_leakage_by_hand():
    # 1 uA cell (80 LSB at 50 kOhm): 10 nA beside it adds 1%, 16 nA beside Rref's 800 nA takes 2% off
    parameters = flat(0, cell_leakage=((1e-9, 10e-9), (1e-5, 10e-9)))
    assert convert(50e3, 0, parameters).count == pytest.approx(80 * 1.01)
    parameters = flat(0, reference_leakage=((0.0, 16e-9), (1.0, 16e-9)))
    assert convert(50e3, 0, parameters).count == pytest.approx(80 / 1.02)
    terms = convert(50e3, 0, parameters).terms
    assert terms["clamp leakage"] == pytest.approx(80 / 1.02 - 80)


def test_capacitance_ratio_by_hand():
    parameters = flat(0, integrate_farads=20.2e-12)
    assert convert(50e3, 0, parameters).count == pytest.approx(80 * 20 / 20.2)


def test_injected_charge_by_hand():
    # 50 fC on 20 pF is 2.5 mV, one clock of DEINT; a negative charge takes one off
    assert convert(50e3, 0, flat(0, injected_coulombs=50e-15)).count == pytest.approx(81.0)
    assert convert(50e3, 0, flat(0, injected_coulombs=-50e-15)).count == pytest.approx(79.0)


def test_leakage_by_hand():
    # 10 pA lifts INT by 10 pA x FLOAT_CLOCKS us / 20 pF while it floats, and slows DEINT to 49.99 nA
    parameters = Parameters(**{**flat().__dict__, "int_leakage": ((0.0, 10e-12), (1.0, 10e-12))})
    slope = (50e-9 - 10e-12) / 20e-12
    start = 0.2 + 10e-12 * FLOAT_CLOCKS * CLOCK / 20e-12 - (50e-9 - 10e-12) / 20e-12 * 1e-6
    expected = start / slope + 1e-6
    assert convert(50e3, 0, parameters).count == pytest.approx(expected / CLOCK, rel=1e-12)
    assert HOLD_CLOCKS == 97


def test_comparator_delays_cancel_only_at_equal_slopes():
    assert convert(50e3, 0, flat(0, deint_delay_seconds=3e-6, park_delay_seconds=3e-6)).count == pytest.approx(80.0)
    # DEINT 0.5 us slower than PARK adds half a clock
    assert convert(50e3, 0, flat(0, deint_delay_seconds=1.5e-6)).count == pytest.approx(80.5)
    # PARK's slope 1% steeper than DEINT's: the 1 us of PARK delay leaves 1% more undershoot
    parameters = flat(0, reference_gains=((0.0, 1.01 / 16), (0.07, 1 / 16), (1.0, 1 / 16)))
    result = convert(50e3, 0, parameters)
    park_slope = 0.8e-6 * (1.01 / 16 + (1 / 16 - 1.01 / 16) * 0.035 / 0.07) / 20e-12
    assert result.count == pytest.approx((0.2 - park_slope * 1e-6) / 2.5e3 / CLOCK + 1.0)
    assert result.terms["comparator"] == pytest.approx(1.0 - park_slope * 1e-6 / 2.5e-3)


def test_settling_by_hand():
    # a reversing current 1% low at the start of DEINT, recovering in 2 us, costs 0.02 us
    assert convert(50e3, 0, flat(0, settle_residual=-0.01, settle_seconds=2e-6)).count == pytest.approx(80.02)


def test_hysteresis_dead_zone():
    # 8 mV of hysteresis is 3.2 clocks of integrated voltage, less the 2.5 mV PARK undershoot
    assert convert(64 * 62.5e3 / 4.0, 0, flat()).code == 0
    assert convert(64 * 62.5e3 / 4.5, 0, flat()).code == 4


def test_over_range():
    result = convert(10e3, 0, flat())
    assert result.code == 255 and result.over
    assert convert(64 * 62.5e3 / 254.2, 0, flat()).code == 254


def test_range_b_scale():
    assert convert(500e3, 1, flat(1)).count == pytest.approx(80.0)


def test_mismatch_spread():
    parameters = flat(0, gain_ratio_sigma=((1e-9, 0.01), (1e-5, 0.01)))
    assert convert(50e3, 0, parameters).sigma_lsb == pytest.approx(0.8)
