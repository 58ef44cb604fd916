"""Model parameters from block simulations at one corner."""

import math
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import nullcontext
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import ROOT, noise
from .model import (DESIGN, HOLD_CLOCKS, INTEGRATE_CLOCKS, READ_VOLTAGE, SETTLE_CELL_CLOCKS,
                    SETTLE_REF_CLOCKS, Parameters, RangePath, ideal_code, range_factor)
from .spice import OSDI, SimulationError, figures, read_raw, run_deck

# The blocks are wired by this fixture, never by the core netlist, and simulated with the header
# and cell netlist that the sign-off tool hands to a command bench.
FIXTURE = ROOT / "benches" / "model" / "fixture.sp"

# Every block the fixture uses, with the device that shows it is a circuit and not a stand-in
BLOCKS = {
    "daesense_bias": "mos",
    "daesense_ota": "mos",
    "daesense_clamp": "mos",
    "daesense_column": "mos",
    "daesense_reference": "res_xhigh_po",
    "daesense_mirror": "mos",
    "daesense_integrator": "mos",
    "daesense_comparator": "mos",
    "daesense_drivers": "mos",
    "daesense_core": "mos",
}

# the sign-off tool's own ngspice settings, so that block and whole-circuit runs agree
INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

CELLS = {0: (20e3, 63e3, 200e3), 1: (200e3, 630e3, 2e6)}
SEQUENCE_CELL = {0: 63e3, 1: 630e3}
# code noise is estimated at the top of range B, where the signal is smallest
NOISE_CELL = 2e6
MISMATCH_SAMPLES = 30
WORKERS_VARIABLE = "DAESENSE_WORKERS"

# INT levels above the trip for the reference path: near the trip, and near the top of a read
REFERENCE_LEVELS = (0.01, 0.45)
LEAKAGE_LEVELS = (0.0, 0.5)

# design values that only place the runs' events; no figure depends on them
NOMINAL_LSB_VOLTS = READ_VOLTAGE / DESIGN.rref_ohms / 16 * DESIGN.clock_seconds / DESIGN.integrator_farads
CLOCK = DESIGN.clock_seconds


class ParameterError(RuntimeError):
    pass


# Corner and netlist

@dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    vdd: float
    temperature: float

    @classmethod
    def from_environment(cls, environment=None):
        """The corner that the sign-off tool sets for a command bench."""
        environment = os.environ if environment is None else environment
        values = {}
        for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if not environment.get(key):
                raise ParameterError(f"{key} is not set; run this through signoff as a command bench")
            values[key] = environment[key]
        header, netlist = Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise ParameterError(f"{path} is missing")
        try:
            vdd, temperature = float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_TEMP"])
        except ValueError:
            raise ParameterError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
        return cls(values["SIGNOFF_CORNER"], header, netlist, vdd, temperature)


def workers():
    """Parallel ngspice runs: DAESENSE_WORKERS, or every core of the machine."""
    text = os.environ.get(WORKERS_VARIABLE, "")
    if not text:
        return os.cpu_count() or 1
    try:
        count = int(text)
    except ValueError:
        raise ParameterError(f"{WORKERS_VARIABLE}={text!r} is not a whole number") from None
    if count < 1:
        raise ParameterError(f"{WORKERS_VARIABLE} must be at least 1")
    return count


def check_netlist(text, blocks=BLOCKS):
    """How each block is given (extracted or schematic); fails on a block without its devices."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match.group(1).lower()] = match
    described = {}
    for block, device in blocks.items():
        if block not in found:
            raise ParameterError(f"the netlist has no subcircuit {block}")
        body = found[block].group(2)
        pattern = r"sky130_fd_pr__[np]fet_" if device == "mos" else r"sky130_fd_pr__" + device
        devices = [line for line in body.splitlines()
                   if line[:1].lower() in ("x", "m") and re.search(pattern, line, re.IGNORECASE)]
        if not devices:
            kind = "transistor" if device == "mos" else device
            raise ParameterError(f"{block} holds no {kind} in the netlist")
        comment = text[:found[block].start()].rstrip().rsplit("\n", 1)[-1]
        described[block] = "extracted" if "extracted" in comment.lower() else "schematic"
    return described


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and its own seed."""
    switched, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text,
                              flags=re.MULTILINE | re.IGNORECASE)
    seeded, seeds = re.subn(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", switched,
                            flags=re.MULTILINE | re.IGNORECASE)
    if count != 1 or seeds != 1:
        raise ParameterError("the header has no single MC_MM_SWITCH=0 and seed line to turn into a mismatch run")
    return seeded


# Decks

LOGIC_INPUTS = ("sel_cell", "sel_ref", "po_int", "po_dump", "rev_int", "rev_hold", "pre", "rb",
                "gate_low", "po_nin")


def deck(title, header, netlist, body, rcell):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param rcell={rcell:g}",
        f".include {FIXTURE}",
        body,
        ".end",
        "",
    ])


# The controller's state in DEINT and in INTEGRATE (1 = asserted). The reversing gate tracks in
# both, since an operating point can't hold it.
REFERENCE_PATH = {"sel_ref": 1, "po_nin": 1, "rev_int": 1}
CELL_PATH = {"sel_cell": 1, "po_int": 1}


@dataclass(frozen=True)
class OperatingPoint:
    name: str
    range_b: int
    state: dict
    level: float
    rcell: float


def operating_points():
    """Reference path at two INT levels and cell path at the three cells, in each range.

    A cell's INT level is the middle of its integration at the design LSB.
    """
    points = []
    for range_b in (0, 1):
        tag = "ab"[range_b]
        for index, level in enumerate(REFERENCE_LEVELS):
            points.append(OperatingPoint(f"ref_{tag}{index}", range_b, REFERENCE_PATH, level, CELLS[range_b][0]))
        for index, rcell in enumerate(CELLS[range_b]):
            level = ideal_code(DESIGN.rref_ohms, rcell, range_b) * NOMINAL_LSB_VOLTS / 2
            points.append(OperatingPoint(f"cell_{tag}{index}", range_b, CELL_PATH, level, rcell))
    return points


OP_VALUES = {
    "i_int": "i(vhold)",
    "i_cell": "i(vbl_probe)",
    "i_ref": "i(vrf_probe)",
    "i_clamp": "i(vd_probe)",
    "i_column": "i(vx_probe)",
    "v_cell": "v(bl0)",
    "v_ref": "v(rf)",
    "v_trip": "v(vt)",
    "v_pre": "v(vp)",
    "v_int": "v(int)",
    "i_copy": "i(vrfc)",
}


def held_inputs(state, range_b, vdd):
    """Sources that hold the logic inputs of the fixture in one controller state."""
    lines = ["* logic inputs, held"]
    for name in LOGIC_INPUTS:
        level = state.get(name, 0) if name != "rb" else range_b
        lines.append(f"vl_{name} l_{name}_src 0 {level * vdd:g}")
        lines.append(f"rl_{name} l_{name}_src l_{name} 1k")
    return lines


def gains_deck(corner, header=None):
    """Operating points of the clamp loop and mirror, one alter apart, so all share one draw."""
    points = operating_points()
    lines = held_inputs({}, 0, corner.vdd)
    lines += [
        "* INT held above the trip reference by a bench source",
        "ehold int_trip 0 vt 0 1",
        "vhold int int_trip dc 0",
        "* a copy of Rref at the read bias",
        "xreference_copy rf_copy 0 daesense_reference",
        "vrfc rf_copy 0 0.05",
        ".control",
    ]
    for point in points:
        for name in LOGIC_INPUTS:
            level = point.state.get(name, 0) if name != "rb" else point.range_b
            lines.append(f"alter vl_{name} dc={level * corner.vdd:g}")
        lines.append(f"alter vhold dc={point.level:.6g}")
        lines.append(f"alter ncell0 rread={point.rcell:g}")
        lines.append("op")
        for key, expression in OP_VALUES.items():
            lines.append(f"let {point.name}_{key} = {expression}")
            lines.append(f"print {point.name}_{key}")
    lines += [".endc"]
    return deck("model parameters: mirror gains", header or corner.header, corner.netlist, "\n".join(lines),
                CELLS[0][0])


def noise_path_deck(corner, state, range_b, rcell):
    """.noise of the current into INT, held just above the trip, in one phase's state."""
    lines = held_inputs(state, range_b, corner.vdd) + [
        "* INT held 25 mV above the trip; the current into it is read as a voltage on sense.",
        "* The source is set from VT's level but is not tied to VT, whose noise would otherwise",
        "* drive the integrator's 20 pF.",
        "vhold int 0 dc 0.45 ac 1",
        "hsense sense 0 vhold 1",
        ".control",
        "op",
        "let level = v(vt) + 0.025",
        "set level = \"$&level\"",
        "alter vhold dc = $level",
        "op",
        "let path_current = i(vhold)",
        "print path_current",
        "noise v(sense) vhold dec 20 1 100meg",
        "setplot previous",
        "write noise.raw frequency onoise_spectrum",
        ".endc",
    ]
    return deck("model parameters: path noise", corner.header, corner.netlist, "\n".join(lines), rcell)


def printed_values(log, names):
    """name = value lines of a log for every name asked; a missing or unreadable one fails."""
    try:
        return figures(log, names)
    except SimulationError as problem:
        raise ParameterError(str(problem)) from None


def op_names():
    return [f"{point.name}_{key}" for point in operating_points() for key in OP_VALUES]


def gains(values, vdd):
    """Gains, currents and levels of every operating point, each checked against its design.

    A failed operating point falls back without a word, so every one must show the clamp's
    read bias, the load current of its resistor and a gain within 30% of the mirror ratio, with
    the sign of its path: the output branch pushes into INT, the reversing output pulls out.
    """
    result = {}
    for point in operating_points():
        value = {key: values[f"{point.name}_{key}"] for key in OP_VALUES}
        k = range_factor(point.range_b)
        on_cell = point.state is CELL_PATH
        load_amps = value["i_cell"] if on_cell else value["i_ref"]
        load_volts = value["v_cell"] if on_cell else value["v_ref"]
        if not 0.03 < load_volts < 0.07:
            raise ParameterError(f"{point.name}: the clamp holds {load_volts * 1e3:.1f} mV, not the read bias")
        if on_cell and abs(load_amps * point.rcell / load_volts - 1) > 0.05:
            raise ParameterError(f"{point.name}: the cell draws {load_amps * 1e9:.2f} nA at {load_volts * 1e3:.1f} mV")
        if not 0.2 < value["v_trip"] < vdd - 0.4 or not value["v_trip"] < value["v_pre"] < value["v_trip"] + 0.2:
            raise ParameterError(f"{point.name}: trip {value['v_trip']:.3f} V and precharge {value['v_pre']:.3f} V "
                                 "out of range")
        if abs(value["v_int"] - value["v_trip"] - point.level) > 1e-3:
            raise ParameterError(f"{point.name}: INT is not at its held level")
        # What the clamp carries beyond its load is the leakage of the open switches and
        # pull-downs on x and s; the gain is the mirror's, from the clamp's current.
        leak_amps = value["i_clamp"] - load_amps
        column_amps = value["i_column"] - (value["i_cell"] if on_cell else 0.0)
        if abs(leak_amps) > 0.05 * abs(load_amps):
            raise ParameterError(f"{point.name}: the clamp carries {value['i_clamp'] * 1e9:.3f} nA for a load of "
                                 f"{load_amps * 1e9:.3f} nA")
        gain = value["i_int"] / value["i_clamp"]
        nominal = -1 / 16 if point.state is REFERENCE_PATH else k / 16
        if gain * nominal <= 0:
            raise ParameterError(f"{point.name}: INT current {value['i_int'] * 1e9:.2f} nA has the wrong sign")
        if abs(gain / nominal - 1) > 0.3:
            raise ParameterError(f"{point.name}: gain {gain:.5f} is far from {nominal:.5f}")
        result[point.name] = {"gain": abs(gain), "load_amps": load_amps, "load_volts": load_volts,
                              "clamp_amps": value["i_clamp"], "leak_amps": leak_amps, "column_amps": column_amps,
                              "trip": value["v_trip"], "precharge": value["v_pre"], "level": point.level,
                              "copy_ohms": -0.05 / value["i_copy"], "rcell": point.rcell, "range_b": point.range_b}
    return result


def simulate(deck_text, folder, slots=None, tolerate=()):
    """One ngspice run, waiting for a free core when slots (a semaphore) is given."""
    with slots or nullcontext():
        return run_deck(deck_text, folder, init=INIT, timeout=1800, tolerate=tolerate)


# The kit's res_xhigh_po can overflow its body expression while gmin stepping searches the
# operating point of the deselected, floating reference. ngspice then goes on to a solution, and
# gains() checks every value of every operating point.
GMIN_OVERFLOW = (r"^\s*Error: \S+, \d+ out of range for \^\s*$",)


def run_gains(corner, folder, header=None, slots=None):
    log = simulate(gains_deck(corner, header), folder, slots, tolerate=GMIN_OVERFLOW)
    return gains(printed_values(log, op_names()), corner.vdd)


def path_gain_ratios(points):
    """Cell path gain over k times the reference path gain at the same DEINT level, by cell."""
    ratios = {}
    for range_b in (0, 1):
        tag = "ab"[range_b]
        k = range_factor(range_b)
        reference = [(points[f"ref_{tag}{index}"]["level"], points[f"ref_{tag}{index}"]["gain"])
                     for index in range(len(REFERENCE_LEVELS))]
        for index in range(len(CELLS[range_b])):
            point = points[f"cell_{tag}{index}"]
            ratios[(range_b, index)] = point["gain"] / (k * _line(reference, point["level"]))
    return ratios


def _line(points, x):
    (x0, y0), (x1, y1) = points
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# Sequence: a read with the controller's phases at fixed times

@dataclass(frozen=True)
class Schedule:
    """Times of the controller's phases in the sequence run, in seconds.

    After DEINT, INT is precharged again and ramped slowly down through the falling trip and
    back up through the rising one.
    """

    range_b: int
    park: float
    park_stop: float
    settle_cell: float
    integrate: float
    settle_ref: float
    release: float
    deint: float
    deint_stop: float
    reset: float
    ramp_down: float
    ramp_up: float
    ramp_end: float
    stop: float
    slow_amps: float

    @classmethod
    def plan(cls, range_b, trip, precharge, reference_amps):
        """Phases placed from the operating point, with margin for the corners' capacitance.

        trip is VT. The falling trip sits up to 20 mV below it and CMP falls a few clocks later,
        and INT may fall 20% slower than at the design capacitance.
        """
        slow_slope = 0.8 * reference_amps / 16 / DESIGN.integrator_farads
        park = 20 * CLOCK
        park_stop = park + math.ceil((precharge - trip + 0.03) / slow_slope / CLOCK + 5) * CLOCK + 0.3 * CLOCK
        settle_cell = math.ceil(park_stop / CLOCK + 2) * CLOCK
        integrate = settle_cell + SETTLE_CELL_CLOCKS * CLOCK
        settle_ref = integrate + INTEGRATE_CLOCKS * CLOCK
        release = settle_ref + CLOCK
        deint = settle_ref + SETTLE_REF_CLOCKS * CLOCK
        code = ideal_code(DESIGN.rref_ohms, SEQUENCE_CELL[range_b], range_b)
        deint_stop = deint + math.ceil(code + 5) * CLOCK + 0.3 * CLOCK
        # slow ramps of 2 mV/us from VP to 60 mV below VT, and up to 40 mV above it
        ramp_rate = 2e-3 / 1e-6
        reset = deint_stop + 2 * CLOCK
        ramp_down = reset + 20 * CLOCK
        ramp_up = ramp_down + math.ceil((precharge - trip + 0.06) / ramp_rate / CLOCK) * CLOCK
        ramp_end = ramp_up + math.ceil(0.1 / ramp_rate / CLOCK) * CLOCK
        return cls(range_b, park, park_stop, settle_cell, integrate, settle_ref, release, deint, deint_stop,
                   reset, ramp_down, ramp_up, ramp_end, ramp_end + 2 * CLOCK, ramp_rate * DESIGN.integrator_farads)

    def levels(self):
        """Logic inputs as (name, [(time, level), ...]), level 1 for asserted."""
        return {
            "pre": [(0, 1), (self.park, 0), (self.reset, 1), (self.ramp_down - 2 * CLOCK, 0)],
            "rev_int": [(0, 0), (self.park, 1), (self.park_stop, 0), (self.deint, 1), (self.deint_stop, 0)],
            "sel_ref": [(0, 1), (self.settle_cell, 0), (self.settle_ref, 1)],
            "sel_cell": [(0, 0), (self.settle_cell, 1), (self.release, 0)],
            "gate_low": [(0, 0), (self.settle_cell, 1), (self.settle_cell + CLOCK, 0)],
            "po_nin": [(0, 1), (self.settle_cell, 0), (self.release, 1)],
            "po_dump": [(0, 0), (self.settle_cell, 1), (self.integrate, 0), (self.settle_ref, 1), (self.release, 0)],
            "po_int": [(0, 0), (self.integrate, 1), (self.settle_ref, 0)],
            "rev_hold": [(0, 0), (self.settle_cell, 1), (self.release, 0)],
            "rb": [(0, self.range_b)],
        }


EDGE = 2e-9


def pwl(changes, high):
    """PWL text for (time, level) changes with the controller bridges' 2 ns edges."""
    points = [(0.0, changes[0][1] * high)]
    for time, level in changes[1:]:
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level * high))
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def sequence_deck(corner, schedule):
    lines = ["* logic inputs, as the controller's output cells drive them"]
    for name, changes in schedule.levels().items():
        lines.append(f"vl_{name} l_{name}_src 0 {pwl(changes, corner.vdd)}")
        lines.append(f"rl_{name} l_{name}_src l_{name} 1k")
    ramp = [(0, 0), (schedule.ramp_down, -1), (schedule.ramp_up, 1), (schedule.ramp_end, 0)]
    lines += [
        "* slow ramps of INT from a bench current source, for the static trips and the capacitance",
        f"islow 0 int {pwl(ramp, schedule.slow_amps)}",
        ".save v(int) v(cmp) v(xmirror.ng) i(vdump_probe)",
        ".control",
        f"tran 10n {schedule.stop:.9g} 0 50n",
        "write sequence.raw",
        ".endc",
    ]
    return deck("model parameters: phase sequence", corner.header, corner.netlist, "\n".join(lines),
                SEQUENCE_CELL[schedule.range_b])


# Measurements on waveforms

def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, interpolated between samples."""
    above = signal > level
    indices = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    found = []
    for index in indices:
        t0, t1, s0, s1 = time[index], time[index + 1], signal[index], signal[index + 1]
        found.append(t0 + (level - s0) * (t1 - t0) / (s1 - s0) if s1 != s0 else t0)
    return np.array(found)


def first_crossing(time, signal, level, rising, start, end, what):
    times = crossings(time, signal, level, rising)
    times = times[(times >= start) & (times <= end)]
    if times.size == 0:
        raise ParameterError(f"{what}: no {'rise' if rising else 'fall'} through {level:.4g} "
                             f"between {start * 1e6:.1f} and {end * 1e6:.1f} us")
    return float(times[0])


def line_fit(time, signal, start, end, what):
    """Slope and value at start of a straight line fitted to signal between start and end."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 4:
        raise ParameterError(f"{what}: too few samples between {start * 1e6:.2f} and {end * 1e6:.2f} us")
    slope, intercept = np.polyfit(time[window] - start, signal[window], 1)
    return float(slope), float(intercept)


def value_at(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise ParameterError(f"{at * 1e6:.2f} us is outside the run")
    return float(np.interp(at, time, signal))


def step_at(time, signal, edge, before, after, guard=0.4e-6, span=3e-6, what="step", last=None):
    """Jump of signal at edge: lines fitted on each side, both taken to the edge.

    A jump made by several edges from edge to last takes the left line to edge and the right
    line back to last. before and after are the neighbouring events, which the fits keep clear of
    by guard.
    """
    last = edge if last is None else last
    left_start = max(edge - guard - span, before + guard)
    right_end = min(last + guard + span, after - guard)
    if edge - guard - left_start < 0.5e-6 or right_end - last - guard < 0.5e-6:
        raise ParameterError(f"{what}: no room to fit around {edge * 1e6:.2f} us")
    left_slope, left_value = line_fit(time, signal, left_start, edge - guard, what)
    right_slope, right_value = line_fit(time, signal, last + guard, right_end, what)
    return (right_value - right_slope * guard) - (left_value + left_slope * (edge - left_start))


def mean_between(time, signal, start, end, what):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise ParameterError(f"{what}: no samples between {start * 1e6:.2f} and {end * 1e6:.2f} us")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def comparator_delay(trip, crossing_level, slope):
    """Delay of a fall that CMP made with INT at crossing_level, INT falling at slope (V/s)."""
    if slope >= 0:
        raise ParameterError("INT does not fall where the comparator's delay is taken")
    return (trip - crossing_level) / -slope


def settle_time_constant(early, late, interval):
    """Time constant of an exponential from two of its values interval apart, 0 if unresolved."""
    if early == 0 or late == 0 or early * late < 0 or abs(late) >= abs(early) or abs(late) < 1e-5:
        return 0.0
    return interval / math.log(early / late)


def sequence_figures(vectors, schedule, vdd, integrate_amps, reference_amps):
    """Comparator, capacitance, phase-edge and hold figures of one sequence run.

    integrate_amps is the output branch's current onto INT, reference_amps the reversing output's,
    both from the operating points of the same range.
    """
    for name in ("time", "v(int)", "v(cmp)", "v(xmirror.ng)", "i(vdump_probe)"):
        if name not in vectors:
            raise ParameterError(f"the sequence run saved no {name}")
    time, integrator, comparator = vectors["time"], vectors["v(int)"], vectors["v(cmp)"]
    hold, dump = vectors["v(xmirror.ng)"], vectors["i(vdump_probe)"]
    if time[-1] < schedule.ramp_end:
        raise ParameterError(f"the sequence run ends at {time[-1] * 1e6:.1f} us, before its last ramp")
    s = schedule
    half = vdd / 2

    # comparator: static trips on the slow ramps, then the fall of each race
    fall_time = first_crossing(time, comparator, half, False, s.ramp_down, s.ramp_up, "CMP on the slow fall")
    rise_time = first_crossing(time, comparator, half, True, s.ramp_up, s.ramp_end, "CMP on the slow rise")
    rise_level = value_at(time, integrator, rise_time)
    trip = value_at(time, integrator, fall_time)
    park_fall = first_crossing(time, comparator, half, False, s.park, s.park_stop, "CMP in PARK")
    deint_fall = first_crossing(time, comparator, half, False, s.deint, s.deint_stop, "CMP in DEINT")
    integrate_rise = first_crossing(time, comparator, half, True, s.integrate, s.settle_ref, "CMP in INTEGRATE")

    slopes = {}
    for name, start, fall in (("park", s.park, park_fall), ("deint", s.deint, deint_fall)):
        crossing = first_crossing(time, integrator, trip, False, start, fall + 1e-6, f"INT in {name.upper()}")
        slopes[name], _ = line_fit(time, integrator, max(start + 1e-6, crossing - 8e-6), crossing - 0.5e-6,
                                   f"INT slope in {name.upper()}")
    park_delay = comparator_delay(trip, value_at(time, integrator, park_fall), slopes["park"])
    deint_delay = comparator_delay(trip, value_at(time, integrator, deint_fall), slopes["deint"])

    # capacitance from the bench's known current on the slow fall
    down_slope, _ = line_fit(time, integrator, s.ramp_down + 2e-6, fall_time - 2e-6, "INT on the slow fall")
    if down_slope >= 0:
        raise ParameterError("INT does not fall on the slow ramp")
    farads = s.slow_amps / -down_slope

    # the same capacitance with each path on INT, from the operating points' currents
    integrate_slope, _ = line_fit(time, integrator, s.integrate + 2e-6, min(integrate_rise - 1e-6, s.settle_ref - 2e-6),
                                  "INT slope in INTEGRATE")
    if integrate_slope <= 0:
        raise ParameterError("INT does not rise in INTEGRATE: integration polarity swapped")
    integrate_farads = integrate_amps / integrate_slope
    deint_farads = reference_amps / -slopes["deint"]

    # steps on INT at every edge between the PARK trip and the start of DEINT
    # (SETTLE_REF's first clock is one step, since INT floats through it)
    events = [("park trip", park_fall, park_fall), ("park stop", s.park_stop, s.park_stop),
              ("settle cell", s.settle_cell, s.settle_cell), ("integrate", s.integrate, s.integrate),
              ("comparator rise", integrate_rise, integrate_rise), ("settle ref", s.settle_ref, s.release),
              ("deint", s.deint, s.deint)]
    if any(later[1] <= earlier[2] for earlier, later in zip(events, events[1:])):
        raise ParameterError("the sequence run's events are out of order: " +
                             ", ".join(f"{name} {at * 1e6:.2f} us" for name, at, _ in events))
    starts = [s.park + 1e-6] + [last for _, _, last in events]
    ends = [at for _, at, _ in events[1:]] + [min(deint_fall, s.deint + 6e-6)]
    steps = {}
    for index, (name, at, last) in enumerate(events):
        steps[name] = step_at(time, integrator, at, starts[index], ends[index], what=f"INT at {name}", last=last)

    # held gate: its fall over the hold, and the reversing current's residual at DEINT
    droop_slope, _ = line_fit(time, hold, s.settle_cell + 3e-6, s.settle_ref - 1e-6, "ng while held")
    settled = mean_between(time, dump, s.park - 4e-6, s.park - 0.2e-6, "reversing current in PRECHARGE")
    if settled <= 0:
        raise ParameterError("the reversing mirror sinks no current from the dump in PRECHARGE")
    early = mean_between(time, dump, s.release + 3.5e-6, s.release + 4e-6, "reversing current in SETTLE_REF") / settled - 1
    late = mean_between(time, dump, s.deint - 0.5e-6, s.deint - 0.1e-6, "reversing current at DEINT") / settled - 1
    interval = (s.deint - 0.3e-6) - (s.release + 3.75e-6)

    return {
        "trip": trip,
        "hysteresis": rise_level - trip,
        "park_slope": -slopes["park"],
        "deint_slope": -slopes["deint"],
        "park_delay": park_delay,
        "deint_delay": deint_delay,
        "farads": farads,
        "integrate_farads": integrate_farads,
        "deint_farads": deint_farads,
        "steps": steps,
        "injected": farads * sum(steps.values()),
        "hold_droop": -droop_slope * HOLD_CLOCKS * CLOCK,
        "settle_residual": late,
        "settle_seconds": settle_time_constant(early, late, interval),
    }


# Leakage: INT held at two levels with every switch on it open

LEAKAGE_STATE = {"sel_ref": 1, "po_nin": 1}
LEAKAGE_WINDOWS = ((6e-6, 10e-6), (16e-6, 20e-6))


def leakage_deck(corner):
    lines = ["* logic inputs, held as in SETTLE_REF after its first clock"]
    for name in LOGIC_INPUTS:
        lines.append(f"vl_{name} l_{name}_src 0 {LEAKAGE_STATE.get(name, 0) * corner.vdd:g}")
        lines.append(f"rl_{name} l_{name}_src l_{name} 1k")
    low, high = LEAKAGE_LEVELS
    lines += [
        "* INT held above the trip reference, stepped between the two levels",
        "ehold int_trip 0 vt 0 1",
        f"vhold int int_trip pwl(0 {low} 10u {low} 10.1u {high})",
        ".save i(vhold)",
        ".control",
        "tran 20n 20u 0 100n",
        "write leakage.raw",
        ".endc",
    ]
    return deck("model parameters: INT leakage", corner.header, corner.netlist, "\n".join(lines), CELLS[0][0])


def leakage_figures(vectors):
    """Current into INT at each held level (the circuit's leakage, positive when it lifts INT)."""
    if "i(vhold)" not in vectors or "time" not in vectors:
        raise ParameterError("the leakage run saved no i(vhold)")
    time, current = vectors["time"], vectors["i(vhold)"]
    if time[-1] < LEAKAGE_WINDOWS[-1][1] * 0.999:
        raise ParameterError("the leakage run ended early")
    return tuple((level, mean_between(time, current, start, end, "INT leakage"))
                 for level, (start, end) in zip(LEAKAGE_LEVELS, LEAKAGE_WINDOWS))


# The whole bench

def _run_raw(deck_text, folder, name, slots):
    simulate(deck_text, folder, slots)
    return read_raw(Path(folder) / name)


def measure(corner, folder, samples=MISMATCH_SAMPLES, worker_count=None, slots=None):
    """Parameters of the model at this corner, from block simulations in folder.

    Returns the Parameters and the figures that the parameter bench prints, which it also writes
    to figures.txt in folder. slots, a semaphore, bounds the ngspice runs when other work shares
    the cores; without it, worker_count does.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    worker_count = worker_count or workers()
    slots = slots or threading.BoundedSemaphore(worker_count)
    netlists = check_netlist(corner.netlist.read_text())
    if not OSDI.is_file():
        raise ParameterError(f"{OSDI} is missing; run make build")

    # operating points first: they place the sequence runs' events
    points = run_gains(corner, folder / "gains", slots=slots)
    header_text = corner.header.read_text()

    def sequence(range_b):
        tag = "ab"[range_b]
        reference = points[f"ref_{tag}0"]
        schedule = Schedule.plan(range_b, reference["trip"], reference["precharge"], reference["load_amps"])
        vectors = _run_raw(sequence_deck(corner, schedule), folder / f"sequence_{tag}", "sequence.raw", slots)
        cell = points[f"cell_{tag}{CELLS[range_b].index(SEQUENCE_CELL[range_b])}"]
        integrate_amps = cell["clamp_amps"] * cell["gain"]
        level = ideal_code(DESIGN.rref_ohms, SEQUENCE_CELL[range_b], range_b) * NOMINAL_LSB_VOLTS / 2
        deint_amps = reference["clamp_amps"] * _line(
            [(points[f"ref_{tag}{index}"]["level"], points[f"ref_{tag}{index}"]["gain"]) for index in (0, 1)], level)
        return sequence_figures(vectors, schedule, corner.vdd, integrate_amps, deint_amps)

    def leakage():
        return leakage_figures(_run_raw(leakage_deck(corner), folder / "leakage", "leakage.raw", slots))

    def noise_run():
        with slots:
            try:
                path_decks = {"integrate": noise_path_deck(corner, CELL_PATH, 1, NOISE_CELL),
                              "deintegrate": noise_path_deck(corner, REFERENCE_PATH, 1, NOISE_CELL)}
                return noise.simulate(path_decks, corner.header, corner.netlist, folder / "noise",
                                      corner.temperature, rcell=NOISE_CELL, init=INIT)
            except noise.NoiseError as problem:
                raise ParameterError(str(problem)) from None

    def sample(seed):
        header = folder / f"mismatch_{seed}" / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(mismatch_header(header_text, seed))
        return path_gain_ratios(run_gains(corner, folder / f"mismatch_{seed}", header, slots))

    with ThreadPoolExecutor(max_workers=worker_count) as pool:
        sequences = [pool.submit(sequence, range_b) for range_b in (0, 1)]
        leak = pool.submit(leakage)
        spectra = pool.submit(noise_run)
        draws = [pool.submit(sample, seed) for seed in range(1, samples + 1)]
        sequences = [job.result() for job in sequences]
        int_leakage = leak.result()
        draws = [job.result() for job in draws]
        spectra = spectra.result()

    parameters, figures = assemble(points, sequences, int_leakage, draws, netlists)
    try:
        estimate = noise.code_noise(spectra, parameters.path(1).deint_farads, parameters.clock_seconds)
    except noise.NoiseError as problem:
        raise ParameterError(str(problem)) from None
    figures.update({name if name == "code_noise_lsb" else f"noise_{name}": value
                    for name, value in estimate.items()})
    # the figures stay beside the runs that made them, where scripts/sweep.py reads them
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return replace(parameters, code_noise_lsb=estimate["code_noise_lsb"]), figures


def assemble(points, sequences, int_leakage, draws, netlists=None):
    """Parameters and printed figures from the measured pieces."""
    ratios = path_gain_ratios(points)
    figures = {}
    ranges = {}
    for range_b in (0, 1):
        tag = "ab"[range_b]
        reference = points[f"ref_{tag}0"]
        seq = sequences[range_b]
        cells = [points[f"cell_{tag}{index}"] for index in range(len(CELLS[range_b]))]
        cell_gains = tuple((cell["load_amps"], cell["gain"]) for cell in cells)
        references = [points[f"ref_{tag}{index}"] for index in range(len(REFERENCE_LEVELS))]
        reference_gains = tuple((point["level"], point["gain"]) for point in references)
        sigma = ()
        if draws:
            spread = [float(np.std([draw[(range_b, index)] for draw in draws], ddof=1)) if len(draws) > 1 else 0.0
                      for index in range(len(cells))]
            sigma = tuple((cell["load_amps"], value) for cell, value in zip(cells, spread))
        ranges[range_b] = RangePath(
            cell_gains=cell_gains,
            reference_gains=reference_gains,
            integrate_farads=seq["integrate_farads"],
            deint_farads=seq["deint_farads"],
            park_delay_seconds=seq["park_delay"],
            deint_delay_seconds=seq["deint_delay"],
            injected_coulombs=seq["injected"],
            settle_residual=seq["settle_residual"],
            settle_seconds=seq["settle_seconds"],
            gain_ratio_sigma=sigma,
            cell_leakage=tuple((cell["load_amps"], cell["leak_amps"]) for cell in cells),
            reference_leakage=tuple((point["level"], point["leak_amps"]) for point in references),
        )
        for index, rcell in enumerate(CELLS[range_b]):
            label = f"{tag}_{_label(rcell)}"
            figures[f"gain_ratio_pct_{label}"] = 100 * (ratios[(range_b, index)] - 1)
            if sigma:
                figures[f"gain_ratio_sigma_pct_{label}"] = 100 * sigma[index][1]
        figures[f"clamp_leak_pa_cell_{tag}"] = max((cell["leak_amps"] for cell in cells), key=abs) * 1e12
        figures[f"clamp_leak_pa_reference_{tag}"] = max((point["leak_amps"] for point in references), key=abs) * 1e12
        figures[f"column_leak_pa_{tag}"] = max((cell["column_amps"] for cell in cells), key=abs) * 1e12
        figures[f"reference_gain_{tag}"] = reference["gain"] * 16
        figures[f"park_delay_ns_{tag}"] = seq["park_delay"] * 1e9
        figures[f"deint_delay_ns_{tag}"] = seq["deint_delay"] * 1e9
        figures[f"park_slope_mv_per_us_{tag}"] = seq["park_slope"] * 1e-3
        figures[f"deint_slope_mv_per_us_{tag}"] = seq["deint_slope"] * 1e-3
        figures[f"integrate_pf_{tag}"] = seq["integrate_farads"] * 1e12
        figures[f"deint_pf_{tag}"] = seq["deint_farads"] * 1e12
        figures[f"injected_fc_{tag}"] = seq["injected"] * 1e15
        figures[f"settle_residual_ppm_{tag}"] = seq["settle_residual"] * 1e6
        figures[f"settle_us_{tag}"] = seq["settle_seconds"] * 1e6
        figures[f"hold_droop_mv_{tag}"] = seq["hold_droop"] * 1e3

    first = sequences[0]
    reference = points["ref_a0"]
    cell_points = [points[f"cell_{tag}{index}"] for tag in "ab" for index in range(3)]
    parameters = Parameters(
        rref_ohms=reference["copy_ohms"],
        read_volts=float(np.mean([point["load_volts"] for point in cell_points])),
        integrator_farads=first["farads"],
        clock_seconds=CLOCK,
        trip_volts=first["trip"],
        precharge_volts=reference["precharge"],
        comparator_delay_seconds=first["deint_delay"],
        reference_read_volts=reference["load_volts"],
        reference_amps=reference["load_amps"],
        hysteresis_volts=first["hysteresis"],
        int_leakage=int_leakage,
        hold_droop_volts=max(sequence["hold_droop"] for sequence in sequences),
        ranges=ranges,
    )
    longest = (HOLD_CLOCKS + SETTLE_REF_CLOCKS + 255) * CLOCK
    worst_leak = max(abs(amps) for _, amps in int_leakage)
    figures.update({
        "rref_kohm": parameters.rref_ohms / 1e3,
        "read_mv": parameters.read_volts * 1e3,
        "reference_read_mv": parameters.reference_read_volts * 1e3,
        "reference_na": parameters.reference_amps * 1e9,
        "integrator_pf": parameters.integrator_farads * 1e12,
        "trip_v": parameters.trip_volts,
        "precharge_v": parameters.precharge_volts,
        "hysteresis_mv": parameters.hysteresis_volts * 1e3,
        "int_leak_pa_low": int_leakage[0][1] * 1e12,
        "int_leak_pa_high": int_leakage[1][1] * 1e12,
        "int_leak_lsb_longest": worst_leak * longest / parameters.integrator_farads / NOMINAL_LSB_VOLTS,
    })
    if netlists is not None:
        figures["extracted_blocks"] = sum(1 for kind in netlists.values() if kind == "extracted")
    return parameters, figures


def _label(ohms):
    if ohms >= 1e6:
        return f"{ohms / 1e6:g}meg".replace(".", "p")
    return f"{ohms / 1e3:g}k".replace(".", "p")
