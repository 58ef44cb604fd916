"""model_sweep: the model over both ranges at the sign-off tool's corner, for the datasheet."""

import csv
import os
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daesense.measure import error_pct  # noqa: E402
from daesense.model import convert, ideal_code, silicon_reference  # noqa: E402
from daesense.parameters import Corner, ParameterError, measure  # noqa: E402
from daesense.spice import SimulationError  # noqa: E402

RANGES = {0: (20e3, 200e3), 1: (200e3, 2e6)}

# Log grid of 120 steps a decade with both range ends on it, from 0.6 of the low end (OVER) to
# 8 times the high end (the smallest codes and the zeros), 256 points a range
STEPS_PER_DECADE = 120
STEPS_BELOW = 27
STEPS_ABOVE = 108

SWEEP_COLUMNS = ["rcell_ohms", "range", "ideal", "code", "over", "count", "error_pct", "sigma_lsb"]

# res_xhigh_po in silicon: the low, typical and high sheet corners at both ends of the
# temperature range and at 27 C
SILICON_CORNERS = {"low": -1, "typical": 0, "high": 1}
SILICON_TEMPERATURES = (0.0, 27.0, 70.0)
SILICON_COLUMNS = ["resistor", "temp_c", "rref_ohms", "range", "rcell_ohms", "ideal", "code", "over"]


class SweepError(RuntimeError):
    pass


def grid(range_b):
    low, _ = RANGES[range_b]
    steps = range(-STEPS_BELOW, STEPS_PER_DECADE + STEPS_ABOVE + 1)
    return [low * 10 ** (step / STEPS_PER_DECADE) for step in steps]


def inside(range_b, ohms):
    low, high = RANGES[range_b]
    return low * (1 - 1e-9) <= ohms <= high * (1 + 1e-9)


def sweep_rows(parameters):
    rows = []
    for range_b in (0, 1):
        for ohms in grid(range_b):
            result = convert(ohms, range_b, parameters)
            rows.append({
                "rcell_ohms": ohms,
                "range": "AB"[range_b],
                "ideal": result.ideal,
                "code": result.code,
                "over": int(result.over),
                "count": result.count,
                "error_pct": error_pct(result.code, result.ideal),
                "sigma_lsb": result.sigma_lsb,
            })
    return rows


def silicon_parameters(parameters, ohms):
    """The corner's parameters with Rref at ohms; the reference current follows it."""
    return replace(parameters, rref_ohms=ohms,
                   reference_amps=parameters.reference_amps * parameters.rref_ohms / ohms)


def silicon_rows(parameters):
    """Codes at the low end of each range, where they are highest, with Rref as in silicon."""
    rows = []
    for resistor, factor in SILICON_CORNERS.items():
        for temperature in SILICON_TEMPERATURES:
            ohms = silicon_reference(factor, temperature)
            changed = silicon_parameters(parameters, ohms)
            for range_b in (0, 1):
                low, _ = RANGES[range_b]
                result = convert(low, range_b, changed)
                rows.append({"resistor": resistor, "temp_c": temperature, "rref_ohms": ohms,
                             "range": "AB"[range_b], "rcell_ohms": low,
                             "ideal": ideal_code(ohms, low, range_b), "code": result.code,
                             "over": int(result.over)})
    return rows


def summary(rows, silicon):
    """Figures of the sweep that the datasheet and the run's log show."""
    figures = {}
    for range_b in (0, 1):
        tag = "ab"[range_b]
        name = "AB"[range_b]
        own = [row for row in rows if row["range"] == name]
        if not own:
            raise SweepError(f"the sweep has no point in range {name}")
        span = [row for row in own if inside(range_b, row["rcell_ohms"])]
        low, high = RANGES[range_b]
        ends = {round(row["rcell_ohms"]): row for row in span}
        if round(low) not in ends or round(high) not in ends:
            raise SweepError(f"the sweep of range {name} misses an end of the range")
        if any(row["over"] for row in span):
            raise SweepError(f"range {name} reads OVER inside its own span")
        over = [row["rcell_ohms"] for row in own if row["over"]]
        zero = [row["rcell_ohms"] for row in own if row["code"] == 0 and not row["over"]]
        resolved = [row["code"] for row in own if row["code"] > 0 and not row["over"]]
        figures[f"worst_error_pct_{tag}"] = max(row["error_pct"] for row in span)
        figures[f"code_low_end_{tag}"] = ends[round(low)]["code"]
        figures[f"code_high_end_{tag}"] = ends[round(high)]["code"]
        figures[f"sigma_lsb_max_{tag}"] = max(row["sigma_lsb"] for row in span)
        # a sweep that never reaches OVER or zero prints no figure for it
        if over:
            figures[f"over_below_kohm_{tag}"] = max(over) / 1e3
        if zero:
            figures[f"zero_above_kohm_{tag}"] = min(zero) / 1e3
        if resolved:
            figures[f"smallest_code_{tag}"] = min(resolved)
    highest = max(silicon, key=lambda row: row["code"])
    figures["silicon_max_code"] = highest["code"]
    figures["silicon_max_ideal"] = max(row["ideal"] for row in silicon)
    figures["silicon_over"] = sum(row["over"] for row in silicon)
    return figures


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    try:
        if not str(folder) or not folder.is_dir():
            raise SweepError("SIGNOFF_DIR is not set to a folder")
        parameters, figures = measure(Corner.from_environment(), folder / "parameters")
        rows = sweep_rows(parameters)
        silicon = silicon_rows(parameters)
        write_csv(folder / "sweep.csv", SWEEP_COLUMNS, rows)
        write_csv(folder / "silicon.csv", SILICON_COLUMNS, silicon)
        found = summary(rows, silicon)
    except (SweepError, ParameterError, SimulationError, OSError, ValueError) as problem:
        print(f"model_sweep failed: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"model_sweep: {len(rows)} points in sweep.csv, {len(silicon)} in silicon.csv", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
