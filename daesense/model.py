"""Behavioural model of the front end: scale and the reference resistor in silicon."""

from dataclasses import dataclass

INTEGRATE_CLOCKS = 64
READ_VOLTAGE = 0.05
REFERENCE_OHMS = 60.0e3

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


@dataclass
class Parameters:
    """Front-end values that the model and the controller's testbench model share.

    DESIGN holds the design targets; block simulations at a corner give the values of that corner.
    """

    rref_ohms: float
    read_volts: float
    integrator_farads: float
    clock_seconds: float
    trip_volts: float
    precharge_volts: float
    comparator_delay_seconds: float


DESIGN = Parameters(
    rref_ohms=REFERENCE_OHMS,
    read_volts=READ_VOLTAGE,
    integrator_farads=20.4e-12,
    clock_seconds=1e-6,
    trip_volts=0.45,
    precharge_volts=0.52,
    comparator_delay_seconds=150e-9,
)
