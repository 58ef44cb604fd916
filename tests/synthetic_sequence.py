"""A sequence run of the parameter bench with known answers, built from straight pieces."""

import math

import numpy as np

from daesense.model import HOLD_CLOCKS
from daesense.parameters import Schedule

VDD = 1.8

# the comparator and INT as the synthetic run makes them
TRUTH = {
    "farads": 20.0e-12,
    "integrate_farads": 20.1e-12,
    "deint_farads": 20.05e-12,
    "trip": 0.437,
    "hysteresis": 0.011,
    "park_delay": 1.0e-6,
    "deint_delay": 1.5e-6,
    "park_slope": 2.5e3,
    "integrate_amps": 50e-9,
    "reference_amps": 50.5e-9,
    "steps": {"park trip": -0.2e-3, "park stop": 0.3e-3, "settle cell": -0.1e-3, "integrate": 0.2e-3,
              "comparator rise": 0.05e-3, "settle ref": -0.1e-3, "deint": 0.1e-3},
    "droop_rate": 10.0,
    "settle_start": -0.05,
    "settle_seconds": 3e-6,
}
PRECHARGE = 0.51
HOLD = 0.6
REVERSING = 50e-9


class Piecewise:
    """Knots of a piecewise-linear waveform; a jump is two knots at one time."""

    def __init__(self, value):
        self.times = [0.0]
        self.values = [value]

    @property
    def now(self):
        return self.times[-1], self.values[-1]

    def slope_to(self, time, slope):
        start, value = self.now
        self.times.append(time)
        self.values.append(value + slope * (time - start))

    def jump(self, step):
        time, value = self.now
        self.times.append(time)
        self.values.append(value + step)

    def crossing(self, level, slope):
        start, value = self.now
        return start + (level - value) / slope

    def sample(self, grid):
        return np.interp(grid, self.times, self.values)


def schedule():
    return Schedule.plan(0, trip=0.446, precharge=PRECHARGE, reference_amps=0.8e-6)


def sequence(truth=TRUTH, kick_after=50e-9):
    """Vectors of one sequence run, and its schedule. CMP switches with 5 ns edges."""
    s = schedule()
    t = dict(truth)
    steps = t["steps"]
    rise_level = t["trip"] + t["hysteresis"]
    integrate_slope = t["integrate_amps"] / t["integrate_farads"]
    deint_slope = t["reference_amps"] / t["deint_farads"]
    ramp = s.slow_amps / t["farads"]
    comparator = [(0.0, 1)]
    wave = Piecewise(PRECHARGE)

    # PARK: down from VP; CMP falls one delay after the trip and kicks INT just after
    wave.slope_to(s.park, 0.0)
    crossing = wave.crossing(t["trip"], -t["park_slope"])
    fall = crossing + t["park_delay"]
    comparator.append((fall, 0))
    wave.slope_to(fall + kick_after, -t["park_slope"])
    wave.jump(steps["park trip"])
    wave.slope_to(s.park_stop, -t["park_slope"])
    wave.jump(steps["park stop"])
    wave.slope_to(s.settle_cell, 0.0)
    wave.jump(steps["settle cell"])
    wave.slope_to(s.integrate, 0.0)
    wave.jump(steps["integrate"])

    # INTEGRATE: CMP rises at the rising trip, with no delay, and kicks INT
    rise = wave.crossing(rise_level, integrate_slope)
    comparator.append((rise, 1))
    wave.slope_to(rise + kick_after, integrate_slope)
    wave.jump(steps["comparator rise"])
    wave.slope_to(s.settle_ref, integrate_slope)
    wave.slope_to(s.settle_ref + 0.1e-6, 0.0)
    wave.jump(steps["settle ref"])
    wave.slope_to(s.deint, 0.0)
    wave.jump(steps["deint"])

    # DEINT
    crossing = wave.crossing(t["trip"], -deint_slope)
    comparator.append((crossing + t["deint_delay"], 0))
    wave.slope_to(s.deint_stop, -deint_slope)

    # precharged again, then the slow ramps, with no delay at this slope
    wave.slope_to(s.reset, 0.0)
    wave.jump(PRECHARGE - wave.values[-1])
    comparator.append((s.reset, 1))
    wave.slope_to(s.ramp_down, 0.0)
    comparator.append((wave.crossing(t["trip"], -ramp), 0))
    wave.slope_to(s.ramp_up, -ramp)
    comparator.append((wave.crossing(rise_level, ramp), 1))
    wave.slope_to(s.ramp_end, ramp)
    wave.slope_to(s.stop, 0.0)

    grid = np.arange(0.0, s.stop + 5e-9, 10e-9)
    cmp = Piecewise(VDD)
    for time, level in comparator[1:]:
        cmp.slope_to(time, 0.0)
        cmp.slope_to(time + 5e-9, (level * VDD - cmp.values[-1]) / 5e-9)

    # held gate droops while held; the reversing current recovers after the release
    hold = np.where((grid > s.settle_cell) & (grid < s.release),
                    HOLD - t["droop_rate"] * (grid - s.settle_cell), HOLD)
    hold = np.where(grid >= s.release, HOLD - t["droop_rate"] * (s.release - s.settle_cell), hold)
    dump = np.full_like(grid, REVERSING)
    after = grid >= s.release
    dump[after] = REVERSING * (1 + t["settle_start"] * np.exp(-(grid[after] - s.release) / t["settle_seconds"]))
    dump[(grid > s.park) & (grid < s.release)] = 0.0

    vectors = {"time": grid, "v(int)": wave.sample(grid), "v(cmp)": cmp.sample(grid),
               "v(xmirror.ng)": hold, "i(vdump_probe)": dump}
    return vectors, s


def expected(truth=TRUTH):
    s = schedule()
    residual = truth["settle_start"] * math.exp(-(s.deint - s.release) / truth["settle_seconds"])
    return {
        "hold_droop": truth["droop_rate"] * HOLD_CLOCKS * 1e-6,
        "settle_residual": residual,
        "injected": truth["farads"] * sum(truth["steps"].values()),
    }
