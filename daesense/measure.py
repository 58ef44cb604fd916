"""Figures of the convert and back_to_back benches, read from their raw files.

Run by the sign-off tool after each run (post), in the project root, with the run's folder in
SIGNOFF_DIR and its parameters in SIGNOFF_RCELL, SIGNOFF_RANGE_B and SIGNOFF_VDD.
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


def measure_conversion(vectors, rcell, range_b, vdd):
    time = _time(vectors)
    bitline = _vector(vectors, "v(bl)")
    integrator = _vector(vectors, "v(xdut.int)")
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
    integrate = _windows(time, _vector(vectors, "v(xdut.po_int)"), vdd / 2)
    if not integrate:
        raise MeasurementError("no INTEGRATE phase (po_int never high)")
    for begin, end in integrate:
        rise = np.interp(end, time, integrator) - np.interp(begin, time, integrator)
        if ideal >= 2 and rise <= 0:
            raise MeasurementError(f"integration polarity swapped: INT moved {rise * 1e3:.1f} mV while integrating")
    for begin, end in _windows(time, _vector(vectors, "v(xdut.rev_int)"), vdd / 2):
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


def _environment(name, given):
    if given is not None:
        return given
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set and no option gives it")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daesense.measure")
    parser.add_argument("bench", choices=["convert", "back_to_back"])
    parser.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/BENCH.raw)")
    parser.add_argument("--rcell", help="cell resistance with its unit, e.g. 47k or 1.2M")
    parser.add_argument("--range-b", choices=["0", "1"])
    parser.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)
    try:
        raw = arguments.raw or Path(_environment("SIGNOFF_DIR", None)) / f"{arguments.bench}.raw"
        rcell = parse_resistance(_environment("SIGNOFF_RCELL", arguments.rcell))
        vdd = float(_environment("SIGNOFF_VDD", arguments.vdd))
        vectors = read_raw(raw)
        if arguments.bench == "back_to_back":
            result = measure_back_to_back(vectors, rcell, vdd)
        else:
            range_b = float(_environment("SIGNOFF_RANGE_B", arguments.range_b))
            if range_b not in (0.0, 1.0):
                raise MeasurementError(f"range_b is {range_b:g}; it must be 0 or 1")
            result = measure_conversion(vectors, rcell, range_b, vdd)
    except (MeasurementError, SimulationError, UnitError, ValueError) as problem:
        print(f"{arguments.bench} measurement failed: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
