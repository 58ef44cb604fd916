"""Behavioural model of the front end: one conversion, term by term, as the circuit makes it."""

import math
from dataclasses import dataclass, field, replace

INTEGRATE_CLOCKS = 64
READ_VOLTAGE = 0.05
REFERENCE_OHMS = 60.0e3

# Controller timing (rtl/daesense_ctrl.sv)
SETTLE_CELL_CLOCKS = 32
SETTLE_REF_CLOCKS = 16
DEINT_CLOCKS = 255
LATENCY = 2
# PARK ends on the second rising edge after the first one that samples CMP low, so INT waits
# 2 to 3 clocks (2.5 on average) between the trip and SETTLE_CELL.
PARK_TAIL_CLOCKS = 2.5
# The reversing gate is held through SETTLE_CELL, INTEGRATE and the first clock of SETTLE_REF.
HOLD_CLOCKS = SETTLE_CELL_CLOCKS + INTEGRATE_CLOCKS + 1
# INT floats or integrates from the PARK trip to the start of DEINT.
FLOAT_CLOCKS = PARK_TAIL_CLOCKS + SETTLE_CELL_CLOCKS + INTEGRATE_CLOCKS + SETTLE_REF_CLOCKS

# res_xhigh_po in the kit: sheet resistance 2000 +- 300 ohm/sq and its temperature law, which
# ngspice drops, so simulated codes never show it
SHEET_NOMINAL = 2000.0
SHEET_SPREAD = 300.0
TC2 = 2.7e-6
TNOM = 25.0


def range_factor(range_b):
    return 10 if range_b else 1


def ideal_code(rref, rcell, range_b):
    """Code of a perfect converter: 64 x k x Rref / Rcell."""
    return INTEGRATE_CLOCKS * range_factor(range_b) * rref / rcell


def tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


def silicon_reference(corner_factor, temperature):
    """Rref in silicon at a resistor corner (-1 low, 0 typical, +1 high) and temperature in C."""
    sheet = SHEET_NOMINAL + corner_factor * SHEET_SPREAD
    delta = temperature - TNOM
    return REFERENCE_OHMS * sheet / SHEET_NOMINAL * (1 + tc1(sheet) * delta + TC2 * delta ** 2)


@dataclass(frozen=True)
class RangePath:
    """The values of one range's signal paths.

    Gains are output current over the current in the clamp's load. Levels are INT's height above
    the comparator's falling trip.
    """

    # output branch onto INT, (cell current, gain) at rising currents
    cell_gains: tuple
    # reversing output from INT with Rref on the clamp, (level, gain)
    reference_gains: tuple
    # INT's capacitance with the output branch on it, and with the reversing output on it
    integrate_farads: float
    deint_farads: float
    # comparator delay from the trip crossing to CMP's fall, at the PARK and DEINT slopes; the trip
    # is the one found on a slow ramp, and only the difference of the two delays counts
    park_delay_seconds: float
    deint_delay_seconds: float
    # net charge that the phase edges put on INT from the PARK trip to the start of DEINT
    injected_coulombs: float = 0.0
    # relative error of the reversing current at the start of DEINT, and its time constant
    settle_residual: float = 0.0
    settle_seconds: float = 0.0
    # mismatch sigma of the path gain ratio, (cell current, sigma)
    gain_ratio_sigma: tuple = ()
    # current that the clamp carries beyond its load, through the open switches and pull-downs
    # on x and s: with the cell on it, (cell current, amps), and with Rref on it, (level, amps)
    cell_leakage: tuple = ()
    reference_leakage: tuple = ()


def _design_path(range_b):
    k = range_factor(range_b)
    return RangePath(
        cell_gains=((2.5e-8 * k, k / 16), (2.5e-6 / k, k / 16)),
        reference_gains=((0.0, 1 / 16), (0.5, 1 / 16)),
        integrate_farads=20.4e-12,
        deint_farads=20.4e-12,
        park_delay_seconds=150e-9,
        deint_delay_seconds=150e-9,
        gain_ratio_sigma=((2.5e-8 * k, 0.008 / k ** 0.5), (2.5e-6 / k, 0.008 / k ** 0.5)),
    )


@dataclass(frozen=True)
class Parameters:
    """Front-end values that the model and the controller's testbench model share.

    DESIGN holds the design targets; block simulations at a corner give the values of that corner
    (daesense.parameters).
    """

    rref_ohms: float
    read_volts: float
    integrator_farads: float
    clock_seconds: float
    trip_volts: float
    precharge_volts: float
    # at the DEINT slope, range A; each range's own delays are in its RangePath
    comparator_delay_seconds: float
    # clamp: voltage held on Rref and the current that it draws there
    reference_read_volts: float = READ_VOLTAGE
    reference_amps: float = READ_VOLTAGE / REFERENCE_OHMS
    hysteresis_volts: float = 0.008
    # leakage into INT with every switch on it open, (level, amps)
    int_leakage: tuple = ((0.0, 0.0), (0.5, 0.0))
    # fall of the held reversing gate ng over the hold
    hold_droop_volts: float = 0.0
    ranges: dict = field(default_factory=lambda: {0: _design_path(0), 1: _design_path(1)})
    # code noise sigma at 2 MOhm in range B, an estimate from .noise (daesense.noise)
    code_noise_lsb: float = 0.0

    def path(self, range_b):
        return self.ranges[1 if range_b else 0]


DESIGN = Parameters(
    rref_ohms=REFERENCE_OHMS,
    read_volts=READ_VOLTAGE,
    integrator_farads=20.4e-12,
    clock_seconds=1e-6,
    trip_volts=0.45,
    precharge_volts=0.52,
    comparator_delay_seconds=150e-9,
)


def interpolate(points, x, logarithmic=False):
    """Straight line between the (x, y) points around x, flat beyond the ends."""
    if not points:
        raise ValueError("no points to interpolate")
    ordered = sorted(points)
    xs = [math.log(point[0]) if logarithmic else point[0] for point in ordered]
    ys = [point[1] for point in ordered]
    position = math.log(x) if logarithmic else x
    if position <= xs[0]:
        return ys[0]
    if position >= xs[-1]:
        return ys[-1]
    for index in range(1, len(xs)):
        if position <= xs[index]:
            share = (position - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def beside_load(leakage, x, logarithmic=False):
    """Leakage that the clamp carries beside its load, nothing where none was measured."""
    return interpolate(leakage, x, logarithmic) if leakage else 0.0


def controller_code(fall_seconds, clock_seconds):
    """CODE and OVER for a comparator fall this long after the clock edge that starts DEINT.

    CMP passes two rising-edge flip-flops, so the phase machine sees it low two edges after the
    first edge that samples it low, when the count is one more than that edge's number. A sample on
    the falling edge before adds the half clock, and the latency of two is taken off, saturating at
    zero. The result is round(t/T). A fall that no edge up to 255 samples is over range.
    """
    if fall_seconds <= 0:
        return 0, False
    edge = math.ceil(fall_seconds / clock_seconds - 1e-9)
    if edge > DEINT_CLOCKS:
        return DEINT_CLOCKS, True
    count = edge + 1
    half = 1 if fall_seconds > (edge - 0.5) * clock_seconds else 0
    return max(0, count + half - LATENCY), False


@dataclass
class Conversion:
    code: int
    over: bool
    ideal: float
    # de-integration time in clocks, before the controller rounds it
    count: float
    # mismatch spread of the count
    sigma_lsb: float
    # contributions to the count in LSB, in the order they are applied; they add up to count
    terms: dict


def convert(rcell, range_b, parameters=DESIGN):
    """One conversion of a cell of rcell ohms."""
    p = parameters
    path = p.path(range_b)
    clock = p.clock_seconds
    k = range_factor(range_b)
    ideal = ideal_code(p.rref_ohms, rcell, range_b)

    # clamp: the same loop holds the cell and Rref
    cell_amps = p.read_volts / rcell
    reference_amps = p.reference_amps

    # INTEGRATE: the output branch carries the cell path's gain at this current onto INT
    cell_gain = interpolate(path.cell_gains, cell_amps, logarithmic=True)
    cell_leak = beside_load(path.cell_leakage, cell_amps, logarithmic=True)
    integrated = INTEGRATE_CLOCKS * clock * (cell_amps + cell_leak) * cell_gain
    integrated_volts = integrated / path.integrate_farads

    # leakage and the phase edges while INT floats from the PARK trip to DEINT
    float_level = integrated_volts / 2
    leak_amps = interpolate(p.int_leakage, float_level)
    leaked = leak_amps * FLOAT_CLOCKS * clock
    injected = path.injected_coulombs
    floating_volts = (leaked + injected) / p.integrator_farads

    # PARK: INT falls from VP at the reference slope and stops one comparator delay past the trip
    park_level = (p.precharge_volts - p.trip_volts) / 2
    park_clamp = reference_amps + beside_load(path.reference_leakage, park_level)
    park_slope = (park_clamp * interpolate(path.reference_gains, park_level)
                  - interpolate(p.int_leakage, park_level)) / path.deint_farads
    park_undershoot = park_slope * path.park_delay_seconds

    # DEINT: from the trip plus what INTEGRATE added, down at the reference slope
    start = integrated_volts + floating_volts - park_undershoot
    deint_level = max(start, 0.0) / 2
    reference_gain = interpolate(path.reference_gains, deint_level)
    deint_clamp = reference_amps + beside_load(path.reference_leakage, deint_level)
    deint_slope = (deint_clamp * reference_gain - interpolate(p.int_leakage, deint_level)) / path.deint_farads

    # CMP rose only if INT passed the rising trip, a hysteresis above the falling one
    if start <= p.hysteresis_volts:
        return Conversion(0, False, ideal, 0.0, 0.0, {"ideal": ideal, "below hysteresis": -ideal})

    # CMP falls one delay after INT crosses the trip. With the undershoot of PARK in start, the
    # two delays cancel as far as the slopes are equal. The reversing current starts off its
    # settled value by the residual and reaches it with the settling time constant.
    delay = path.deint_delay_seconds
    settling = -path.settle_residual * path.settle_seconds
    fall = start / deint_slope + delay + settling
    count = fall / clock

    # terms: each factor of the ratio in turn, then the offsets
    bias = cell_amps * rcell / (reference_amps * p.rref_ohms)
    gain_ratio = cell_gain / (k * reference_gain)
    clamp_leak = (1 + cell_leak / cell_amps) / (deint_clamp / reference_amps)
    capacitance = path.deint_farads / path.integrate_farads
    slope_leak = deint_clamp * reference_gain / (deint_clamp * reference_gain
                                                 - interpolate(p.int_leakage, deint_level))
    terms = {"ideal": ideal}
    value = ideal
    for name, factor in (("read bias", bias), ("path gain ratio", gain_ratio), ("clamp leakage", clamp_leak),
                         ("capacitance", capacitance), ("leakage in slope", slope_leak)):
        terms[name] = value * (factor - 1)
        value *= factor
    per_volt = 1 / (deint_slope * clock)
    terms["leakage while floating"] = leaked / p.integrator_farads * per_volt
    terms["charge injection"] = injected / p.integrator_farads * per_volt
    terms["comparator"] = delay / clock - park_undershoot * per_volt
    terms["settling"] = settling / clock

    code, over = controller_code(fall, clock)
    sigma = count * interpolate(path.gain_ratio_sigma, cell_amps, logarithmic=True) if path.gain_ratio_sigma else 0.0
    return Conversion(code, over, ideal, count, sigma, terms)


def with_path(parameters, range_b, **changes):
    """Parameters with some values of one range's path changed."""
    ranges = dict(parameters.ranges)
    key = 1 if range_b else 0
    ranges[key] = replace(ranges[key], **changes)
    return replace(parameters, ranges=ranges)
