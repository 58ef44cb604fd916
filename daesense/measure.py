"""Figures of the convert, back_to_back and scan benches, read from their raw files.

Run by the sign-off tool after each run (post), in the project root, with the run's folder in
SIGNOFF_DIR and its parameters in SIGNOFF_RCELL (SIGNOFF_RCELL0 to 3 for a scan),
SIGNOFF_RANGE_B, SIGNOFF_VDD and, when a row gives it, SIGNOFF_CELL.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .model import READ_VOLTAGE, ideal_code
from .spice import SimulationError, read_raw
from .units import UnitError, parse_resistance

CLOCK_PERIOD = 1e-6
CELLS = 4

# scan: cell ranges (ends with 1 % tolerance), an open cell, and the settling allowed after a
# bitline is deselected
RANGES = {0: (20e3, 200e3), 1: (200e3, 2e6)}
RANGE_TOLERANCE = 0.01
OPEN_OHMS = 100e6
FULL_SCALE = 255
DESELECT_SETTLING = 100e-9

# back_to_back: both reads are sampled after their DONE, the reference copy between them
FIRST_SAMPLE = 515e-6
SECOND_SAMPLE = 798e-6
REFERENCE_WINDOW = (100e-6, 700e-6)


class MeasurementError(RuntimeError):
    pass


def error_pct(code, ideal):
    """Error beyond one LSB as a share of the reading (negative inside one LSB)."""
    return 100.0 * (abs(code - ideal) - 1.0) / ideal


def _vector(vectors, name):
    if name not in vectors:
        raise MeasurementError(f"raw file has no vector {name}")
    return vectors[name]


def _windows(time, signal, threshold):
    """(start, end) times of the intervals where signal is above threshold."""
    high = signal > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts, ends = [], []
    if high[0]:
        starts.append(time[0])
    for index in edges:
        (starts if high[index + 1] else ends).append(time[index + 1])
    if high[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def _logic(value, vdd, what):
    if 0.2 * vdd < value < 0.8 * vdd:
        raise MeasurementError(f"{what} sits at {value:.3f} V, neither 0 nor 1")
    return int(value > 0.5 * vdd)


def _time(vectors):
    time = _vector(vectors, "time")
    if time.size < 10 or np.any(np.diff(time) < 0):
        raise MeasurementError("time vector is short or not monotonic")
    return time


def _code_at(vectors, index, vdd):
    bits = [_logic(_vector(vectors, f"v(code{bit})")[index], vdd, f"code{bit}") for bit in range(8)]
    return sum(bit << position for position, bit in enumerate(bits))


def _reference_ohms(time, reference, window):
    current = abs(float(np.mean(reference[(time >= window[0]) & (time <= window[1])])))
    if current <= 0:
        raise MeasurementError("reference copy carries no current")
    return READ_VOLTAGE / current


def _rising(time, signal, threshold):
    above = signal > threshold
    return time[np.flatnonzero(above[1:] & ~above[:-1]) + 1]


def _conversion_span(time, start, done, vdd):
    """Clock edge that took the last START, and the rise of DONE after it.

    The bench's clock rises on whole microseconds, and START is raised before such an edge.
    """
    starts = _rising(time, start, vdd / 2)
    if starts.size == 0:
        raise MeasurementError("START never rose")
    finished = _rising(time, done, vdd / 2)
    finished = finished[finished > starts[-1]]
    if finished.size == 0:
        raise MeasurementError("DONE never rose after the last START")
    return np.ceil(starts[-1] / CLOCK_PERIOD - 1e-3) * CLOCK_PERIOD, finished[0]


def check_cell(text):
    """Cell number 0 to 3 from an option or SIGNOFF_CELL, which may spell it as 2.0."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"cell {text!r}: give 0, 1, 2 or 3") from None
    if value not in range(CELLS):
        raise MeasurementError(f"cell {text!r}: the column has cells 0, 1, 2 and 3")
    return int(value)


def measure_conversion(vectors, rcell, range_b, vdd, cell=0):
    time = _time(vectors)
    bitline = _vector(vectors, f"v(bl{check_cell(cell)})")
    integrator = _vector(vectors, "v(xdut.xcore.int)")
    supply = -_vector(vectors, "i(vdd)")
    reference = _vector(vectors, "i(vrf_copy)")
    done = _vector(vectors, "v(done)")

    # conversion span
    start_time, done_time = _conversion_span(time, _vector(vectors, "v(start)"), done, vdd)
    sample = min(np.searchsorted(time, done_time + 0.5e-6), time.size - 1)

    code = _code_at(vectors, sample, vdd)
    over = _logic(_vector(vectors, "v(over)")[sample], vdd, "over")
    err = _logic(_vector(vectors, "v(err)")[sample], vdd, "err")

    # ideal from the reference copy at the same corner and bias
    rref = _reference_ohms(time, reference, (time[-1] / 2, time[-1]))
    ideal = ideal_code(rref, rcell, range_b)

    # The integrator must rise while the output branch is on it and fall while the reversing
    # mirror sinks from it; a swapped polarity would still give a code, a wrong one.
    integrate = _windows(time, _vector(vectors, "v(xdut.xcore.po_int)"), vdd / 2)
    if not integrate:
        raise MeasurementError("no INTEGRATE phase (po_int never high)")
    for begin, end in integrate:
        rise = np.interp(end, time, integrator) - np.interp(begin, time, integrator)
        if ideal >= 2 and rise <= 0:
            raise MeasurementError(f"integration polarity swapped: INT moved {rise * 1e3:.1f} mV while integrating")
    for begin, end in _windows(time, _vector(vectors, "v(xdut.xcore.rev_int)"), vdd / 2):
        fall = np.interp(begin, time, integrator) - np.interp(end, time, integrator)
        if end - begin > 2e-6 and fall < 0:
            raise MeasurementError(f"de-integration polarity swapped: INT rose {-fall * 1e3:.1f} mV")

    window = (time >= start_time) & (time <= done_time)
    peak = float(np.max(np.abs(bitline[window])))
    peak_run = float(np.max(np.abs(bitline)))
    span = done_time - start_time
    mean_supply = float(np.trapezoid(supply[window], time[window]) / span)

    return {
        "code": code,
        "ideal": ideal,
        "error_pct": error_pct(code, ideal),
        "peak_cell_v": peak,
        "peak_cell_run_v": peak_run,
        "supply_ua": mean_supply * 1e6,
        "over": over,
        "err": err,
        "rref_kohm": rref / 1e3,
        "conversion_us": span * 1e6,
    }


def measure_back_to_back(vectors, rcell, vdd):
    """An over-range read in range B, then the same cell read in range A."""
    time = _time(vectors)
    if time[-1] < SECOND_SAMPLE:
        raise MeasurementError(f"run ends at {time[-1] * 1e6:.1f} us, before the second read is sampled")
    first = np.searchsorted(time, FIRST_SAMPLE)
    second = np.searchsorted(time, SECOND_SAMPLE)
    rref = _reference_ohms(time, _vector(vectors, "i(vrf_copy)"), REFERENCE_WINDOW)
    ideal = ideal_code(rref, rcell, 0)
    second_code = _code_at(vectors, second, vdd)
    return {
        "first_code": _code_at(vectors, first, vdd),
        "first_over": _logic(_vector(vectors, "v(over)")[first], vdd, "over"),
        "second_code": second_code,
        "second_done": _logic(_vector(vectors, "v(done)")[second], vdd, "done"),
        "second_ideal": ideal,
        "second_error_pct": error_pct(second_code, ideal),
    }


def _address(vectors, vdd):
    """RADDR at every point, or -1 where a bit is between the levels."""
    address = np.zeros(_vector(vectors, "v(raddr0)").size, dtype=int)
    valid = np.ones(address.size, dtype=bool)
    for position in range(2):
        level = _vector(vectors, f"v(raddr{position})")
        valid &= (level <= 0.2 * vdd) | (level >= 0.8 * vdd)
        address |= (level > 0.5 * vdd).astype(int) << position
    return np.where(valid, address, -1)


def _address_windows(time, address, after):
    """(address, start, end) of each whole RADDR window that opens after a time.

    Windows shorter than half a clock are dropped, because RADDR passes through a third value
    for a few ns where both bits change at once.
    """
    bounds = np.concatenate(([0], np.flatnonzero(np.diff(address)) + 1, [address.size]))
    windows = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        # cut by the ends of the run, or mid-rail
        if first == 0 or last == address.size or address[first] < 0:
            continue
        begin, end = time[first], time[last - 1]
        if begin >= after and end - begin >= CLOCK_PERIOD / 2:
            windows.append((int(address[first]), begin, end))
    return windows


def in_range(rcell, range_b):
    low, high = RANGES[int(range_b)]
    return low * (1 - RANGE_TOLERANCE) <= rcell <= high * (1 + RANGE_TOLERANCE)


def _flags_missed(rcell, ideal, range_b, code, over, err):
    if ideal >= FULL_SCALE:
        return (code, over, err) != (FULL_SCALE, 1, 0)
    if rcell >= OPEN_OHMS:
        return (code, over, err) != (0, 0, 0)
    if in_range(rcell, range_b):
        return (over, err) != (0, 0)
    return False


def _bitline_peaks(vectors, time, span, vdd):
    """Largest bitline magnitude while selected (through its deselect edge), and once settled, over the cells."""
    selected_peaks, unselected_peaks = [], []
    for cell in range(CELLS):
        bitline = np.abs(_vector(vectors, f"v(bl{cell})"))
        selected = _vector(vectors, f"v(xdut.xcore.sel_cell{cell})") > vdd / 2
        if not np.any(selected & span):
            raise MeasurementError(f"cell {cell} is never selected between START and DONE")

        # time since the select last fell, endless before its first fall
        falls = time[np.flatnonzero(selected[:-1] & ~selected[1:]) + 1]
        previous = np.searchsorted(falls, time, side="right") - 1
        since = np.where(previous >= 0, time - falls[np.maximum(previous, 0)], np.inf)

        # the deselect edge belongs to the selected cell until the bitline has settled
        held = selected | (since < DESELECT_SETTLING)
        selected_peaks.append(np.max(bitline[held & span]))
        settled = span & ~held
        if np.any(settled):
            unselected_peaks.append(np.max(bitline[settled]))
    if not unselected_peaks:
        raise MeasurementError("no bitline is ever deselected and settled between START and DONE")
    return float(max(selected_peaks)), float(max(unselected_peaks))


def measure_scan(vectors, rcells, range_b, vdd):
    """Four conversions of one scan, each register read back through RADDR after DONE."""
    time = _time(vectors)
    done = _vector(vectors, "v(done)")
    start_time, done_time = _conversion_span(time, _vector(vectors, "v(start)"), done, vdd)
    rref = _reference_ohms(time, _vector(vectors, "i(vrf_copy)"), (time[-1] / 2, time[-1]))

    # registers, each from the middle of the first window that names it
    windows = _address_windows(time, _address(vectors, vdd), done_time)
    registers = []
    for cell in range(CELLS):
        named = [(begin, end) for address, begin, end in windows if address == cell]
        if not named:
            raise MeasurementError(f"RADDR never names cell {cell} for a whole window after DONE rises")
        begin, end = named[0]
        index = min(np.searchsorted(time, (begin + end) / 2), time.size - 1)
        if not _logic(done[index], vdd, "done"):
            raise MeasurementError(f"DONE fell again before the register of cell {cell} was read")
        registers.append((_code_at(vectors, index, vdd), _logic(_vector(vectors, "v(over)")[index], vdd, "over"),
                          _logic(_vector(vectors, "v(err)")[index], vdd, "err")))

    ideals = [ideal_code(rref, rcell, range_b) for rcell in rcells]
    errors = [error_pct(code, ideal) for (code, _, _), ideal, rcell in zip(registers, ideals, rcells)
              if in_range(rcell, range_b)]
    if not errors:
        low, high = RANGES[int(range_b)]
        raise MeasurementError(f"no cell lies in range {'AB'[int(range_b)]} ({low / 1e3:g} kOhm to "
                               f"{high / 1e3:g} kOhm), so the scan has no code error")
    misses = sum(_flags_missed(rcell, ideal, range_b, *register)
                 for rcell, ideal, register in zip(rcells, ideals, registers))
    selected_peak, unselected_peak = _bitline_peaks(vectors, time, (time >= start_time) & (time <= done_time), vdd)

    codes, overs, errs = zip(*registers)
    result = {}
    for name, values in (("code", codes), ("ideal", ideals), ("over", overs), ("err", errs)):
        result |= {f"{name}{cell}": value for cell, value in enumerate(values)}
    return result | {
        "error_pct": max(errors),
        "flag_misses": misses,
        "peak_selected_v": selected_peak,
        "peak_unselected_v": unselected_peak,
        "rref_kohm": rref / 1e3,
        "scan_us": (done_time - start_time) * 1e6,
    }


def _environment(name, given):
    if given is not None:
        return given
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set and no option gives it")
    return value


def _range_b(given):
    range_b = float(_environment("SIGNOFF_RANGE_B", given))
    if range_b not in (0.0, 1.0):
        raise MeasurementError(f"range_b is {range_b:g}; it must be 0 or 1")
    return range_b


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daesense.measure")
    parser.add_argument("bench", choices=["convert", "back_to_back", "scan"])
    parser.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/BENCH.raw)")
    parser.add_argument("--rcell", help="cell resistance with its unit, e.g. 47k or 1.2M")
    parser.add_argument("--cell", help="convert: the cell read, 0 to 3 (default $SIGNOFF_CELL, else 0)")
    for cell in range(CELLS):
        parser.add_argument(f"--rcell{cell}", help=f"scan: resistance of cell {cell} with its unit")
    parser.add_argument("--range-b", choices=["0", "1"])
    parser.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)
    try:
        raw = arguments.raw or Path(_environment("SIGNOFF_DIR", None)) / f"{arguments.bench}.raw"
        vdd = float(_environment("SIGNOFF_VDD", arguments.vdd))
        if arguments.bench == "scan":
            rcells = [parse_resistance(_environment(f"SIGNOFF_RCELL{cell}", getattr(arguments, f"rcell{cell}")))
                      for cell in range(CELLS)]
            result = measure_scan(read_raw(raw), rcells, _range_b(arguments.range_b), vdd)
        elif arguments.bench == "back_to_back":
            rcell = parse_resistance(_environment("SIGNOFF_RCELL", arguments.rcell))
            result = measure_back_to_back(read_raw(raw), rcell, vdd)
        else:
            rcell = parse_resistance(_environment("SIGNOFF_RCELL", arguments.rcell))
            cell = check_cell(arguments.cell if arguments.cell is not None else os.environ.get("SIGNOFF_CELL", "0"))
            result = measure_conversion(read_raw(raw), rcell, _range_b(arguments.range_b), vdd, cell)
    except (MeasurementError, SimulationError, UnitError, ValueError) as problem:
        print(f"{arguments.bench} measurement failed: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
