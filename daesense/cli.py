"""Checked entry points behind make sim, make scan, make mismatch and make pex."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import tomllib

from . import ROOT
from .measure import error_pct, in_range
from .spice import NUMBER
from .units import UnitError, parse_resistance, spice_resistance

CONFIG = "signoff/daesense.toml"
LIMITS = ROOT / "signoff" / "daesense.limits.toml"
RANGES = {"A": 0, "B": 1}
TEMPERATURES = (0.0, 70.0)
CELLS = ("0", "1", "2", "3")
MISMATCH_OUT = "build/mismatch"


class UsageError(ValueError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def check_range(text):
    if text not in RANGES:
        raise UsageError(f"RANGE={text!r}: use RANGE=A (20 to 200 kOhm) or RANGE=B (200 kOhm to 2 MOhm)")
    return RANGES[text]


def check_corner(text):
    known = corners()
    if text not in known:
        raise UsageError(f"CORNER={text!r}: use one of {', '.join(known)}")
    return text


def check_temperature(text):
    try:
        value = float(text)
    except ValueError:
        raise UsageError(f"TEMP={text!r}: give degrees C as a number, e.g. TEMP=0") from None
    low, high = TEMPERATURES
    if not low <= value <= high:
        raise UsageError(f"TEMP={text}: the front end is specified from {low:g} to {high:g} C")
    return f"{value:g}"


def check_cell(text):
    if text not in CELLS:
        raise UsageError(f"CELL={text!r}: use CELL=0, 1, 2 or 3")
    return int(text)


def resistance(text, where=""):
    """Ohms of one value of R."""
    try:
        return parse_resistance(text)
    except UnitError as problem:
        raise UsageError(f"{where or f'R={text!r}'}: {problem}") from None


def scan_resistances(text):
    values = [value.strip() for value in text.split(",")] if text.strip() else []
    if len(values) != len(CELLS):
        raise UsageError(f"R={text!r}: give exactly four resistances with their units, cell 0 first, "
                         f"e.g. R=2M,20k,1G,200k ({len(values)} given)")
    return [resistance(value, f"R={text!r}, cell {cell}") for cell, value in enumerate(values)]


def signoff_command(arguments):
    if arguments.command == "mismatch":
        range_b = check_range(arguments.range)
        return ["signoff", "sim", CONFIG, "gain_ratio", "--out", MISMATCH_OUT, "-j", "2", "--corner", "tt",
                "--at", f"range_b={range_b}", "--samples", str(arguments.samples)]

    range_b = check_range(arguments.range)
    if arguments.command == "scan":
        ohms = scan_resistances(arguments.r)
        values = [f"rcell{cell}={spice_resistance(value)}" for cell, value in enumerate(ohms)]
        bench, out = "scan", "build/scan"
    else:
        cell = check_cell(arguments.cell)
        values = [f"rcell={spice_resistance(resistance(arguments.r))}"]
        if cell:
            values.append(f"cell={cell}")
        bench, out = "convert", "build/sim"
    command = ["signoff", "sim", CONFIG, bench, "--out", out, "--corner", check_corner(arguments.corner),
               "--at", f"range_b={range_b}"]
    for value in values:
        command += ["--at", value]
    if arguments.temp:
        command += ["--at", f"temp={check_temperature(arguments.temp)}"]
    return command


# Figures of one conversion as make sim prints them: label, figure, format
SIM_FIGURES = [
    ("code", "code", "{:.0f}"),
    ("ideal code", "ideal", "{:.2f}"),
    ("error beyond 1 LSB", "error_pct", "{:.2f} % of reading"),
    ("peak cell voltage", "peak_cell_v", "{:.1f} mV", 1e3),
    ("mean supply current", "supply_ua", "{:.2f} uA"),
    ("conversion time", "conversion_us", "{:.0f} us"),
    ("OVER", "over", "{:.0f}"),
    ("ERR", "err", "{:.0f}"),
]


def bench_lines(output, bench):
    """signoff sim's figure lines of a bench, as (corner, values, figures text) for each run."""
    found = []
    for line in output.splitlines():
        match = re.match(rf"^{bench} (\S+)((?: \w+=\S+)*): (.*)$", line)
        if match:
            found.append((match.group(1), match.group(2).split(), match.group(3)))
    return found


def bench_figures(output, bench, values):
    """Figures of the bench line whose parameters are exactly the ones asked for.

    signoff sim also runs the bench at the values of other rows of the same bench, and prints
    a verdict for every row; make sim shows neither.
    """
    wanted = sorted(values)
    for _, given, figures in bench_lines(output, bench):
        if sorted(re.sub(r"\.0$", "", word) for word in given) == wanted:
            return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+|nan|inf)", figures)}
    raise UsageError(f"{bench} printed no figures for {' '.join(wanted)}")


def drawn_blocks():
    """Blocks that signoff/daesense.toml simulates from their extracted layouts."""
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    default = config.get("library", {}).get("layout", "")
    cells = list(config.get("library", {}).get("cells", []))
    cells += [entry["name"] for entry in config.get("cell", []) if entry["name"] not in cells]
    drawn = []
    for cell in cells:
        layout = next((entry.get("layout", default) for entry in config.get("cell", []) if entry["name"] == cell),
                      default)
        if layout:
            drawn.append(cell)
    return drawn


def netlist(drawn):
    if not drawn:
        return "schematic"
    if "daesense_core" in drawn:
        return "the drawn front end extracted, the controller as RTL"
    return f"extracted {', '.join(cell.removeprefix('daesense_') for cell in drawn)}, the rest schematic"


def describe(figures, drawn, cell=0):
    lines = [f"{'cell':<22}{cell}"]
    for label, name, form, *scale in SIM_FIGURES:
        if name not in figures:
            raise UsageError(f"convert printed no {name}")
        lines.append(f"{label:<22}{form.format(figures[name] * (scale[0] if scale else 1))}")
    lines.append(f"{'netlist':<22}{netlist(drawn)}")
    return lines


def ohms_text(ohms):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if ohms >= scale:
            return f"{ohms / scale:g} {unit}"
    return f"{ohms:g} Ohm"


# Figures of one scan after its table of cells: label, figure, format
SCAN_FIGURES = [
    ("worst error in range", "error_pct", "{:.2f} % of reading beyond 1 LSB"),
    ("flag misses", "flag_misses", "{:.0f}"),
    ("peak selected BL", "peak_selected_v", "{:.1f} mV", 1e3),
    ("peak unselected BL", "peak_unselected_v", "{:.1f} mV", 1e3),
    ("scan time", "scan_us", "{:.0f} us"),
]


def describe_scan(figures, ohms, range_b, drawn):
    names = [f"{name}{cell}" for cell in range(len(CELLS)) for name in ("code", "ideal", "over", "err")]
    missing = [name for name in names + [entry[1] for entry in SCAN_FIGURES] if name not in figures]
    if missing:
        raise UsageError(f"scan printed no {', '.join(missing)}")

    lines = [f"{'cell':<6}{'resistance':<12}{'code':>6}{'ideal':>10}   {'error beyond 1 LSB':<20}{'OVER':>5}{'ERR':>5}"]
    for cell, value in enumerate(ohms):
        code, ideal = figures[f"code{cell}"], figures[f"ideal{cell}"]
        error = f"{error_pct(code, ideal):.2f} %" if in_range(value, range_b) else "out of range"
        lines.append(f"{cell:<6}{ohms_text(value):<12}{code:>6.0f}{ideal:>10.2f}   {error:<20}"
                     f"{figures[f'over{cell}']:>5.0f}{figures[f'err{cell}']:>5.0f}")
    for label, name, form, *scale in SCAN_FIGURES:
        lines.append(f"{label:<22}{form.format(figures[name] * (scale[0] if scale else 1))}")
    lines.append(f"{'netlist':<22}{netlist(drawn)}")
    return lines


def mismatch_summary(output, values, range_b, corner="tt"):
    """Spread of gain_ratio's error_pct over the samples, without the rows' verdicts.

    signoff sim prints a sampled bench as one line of least..greatest(sigma ...) for each figure,
    and its values.csv holds each 3sigma row as mean - 3 sigma and mean + 3 sigma, both at full
    precision, with the sample count in the row's place.
    """
    line = re.search(rf"^gain_ratio {corner} (?:\w+=\S+ )*mismatch: .*?\berror_pct=({NUMBER})\.\.({NUMBER})"
                     rf"\(sigma ({NUMBER})\)", output, re.MULTILINE)
    if not line:
        raise UsageError("gain_ratio printed no error_pct over its samples")
    least, greatest, printed_sigma = (float(value) for value in line.groups())

    bands = set()
    for record in csv.DictReader(values.splitlines()):
        where = re.fullmatch(rf"{corner} (.*), 3sigma of (\d+) samples", record.get("where", ""))
        if where and record["row"].startswith("gain_ratio") and where.group(1) in (f"range_b={range_b}",
                                                                                   f"range_b={range_b:.1f}"):
            bands.add((record["row"], int(where.group(2)), float(record["value"])))
    rows = {row for row, _, _ in bands}
    if not rows:
        raise UsageError(f"values.csv holds no 3 sigma row of gain_ratio at range_b={range_b}")
    row = sorted(rows)[0]
    ends = sorted(value for name, _, value in bands if name == row)
    counts = {count for name, count, _ in bands if name == row}
    if len(ends) != 2 or len(counts) != 1:
        raise UsageError(f"values.csv row {row} is not one pair of mean - 3 sigma and mean + 3 sigma")

    # the band's half width against the sigma that signoff printed to three digits
    mean, three_sigma = sum(ends) / 2, (ends[1] - ends[0]) / 2
    if abs(three_sigma / 3 - printed_sigma) > 0.01 * printed_sigma + 1e-3:
        raise UsageError(f"values.csv gives sigma {three_sigma / 3:.4g}, signoff printed {printed_sigma:g}")

    return [
        f"gain_ratio error_pct, range {'AB'[range_b]}, {corner}, {counts.pop()} fixed-seed samples",
        f"{'sigma':<22}{three_sigma / 3:.3f} %",
        f"{'3 sigma':<22}{three_sigma:.3f} %",
        f"{'mean':<22}{mean:.3f} %",
        f"{'mean -/+ 3 sigma':<22}{ends[0]:.3f} % to {ends[1]:.3f} %",
        f"{'samples':<22}{least:.3f} % to {greatest:.3f} %",
    ]


# make pex: the main benches at typical, on the netlist that sign-off simulates
PEX_RUNS = [
    ("convert", ["--at", "range_b=0", "--at", "rcell=20k,63k,200k"]),
    ("convert", ["--at", "range_b=1", "--at", "rcell=200k,630k,2meg"]),
    ("clamp_loop", ["--at", "rcell=20k,2meg"]),
]


def pex():
    drawn = drawn_blocks()
    if not drawn:
        print("error: signoff/daesense.toml gives no block a layout", file=sys.stderr)
        return 1
    print(f"netlist: {netlist(drawn)}")
    status = 0
    for index, (bench, values) in enumerate(PEX_RUNS):
        command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "3",
                   "--out", f"build/pex/{index}"] + values
        print(" ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        lines = [f"{bench} {corner} {' '.join(values)}: {figures}"
                 for corner, values, figures in bench_lines(result.stdout, bench) if corner == "tt"]
        if result.returncode != 0 or not lines:
            sys.stdout.write(result.stdout + result.stderr)
            print(f"error: {bench} printed no figures", file=sys.stderr)
            status = 1
        print("\n".join(lines), flush=True)
    return status


def report(arguments, command, text):
    """What make prints after the run: the asked-for figures alone, never a row's verdict."""
    if arguments.command == "mismatch":
        values = ROOT / MISMATCH_OUT / "spec" / "values.csv"
        if not values.is_file():
            raise UsageError(f"signoff wrote no {values.relative_to(ROOT)}")
        return mismatch_summary(text, values.read_text(), check_range(arguments.range))

    values = [word for word, previous in zip(command, [""] + command) if previous == "--at"]
    if arguments.command == "scan":
        figures = bench_figures(text, "scan", values)
        return describe_scan(figures, scan_resistances(arguments.r), check_range(arguments.range), drawn_blocks())
    return describe(bench_figures(text, "convert", values), drawn_blocks(), check_cell(arguments.cell))


RUN_TIMES = {
    "sim": "one conversion on one core, about a minute",
    "scan": "one scan of four conversions on one core, several minutes",
    "mismatch": "gain_ratio at each mismatch sample, two at a time, under a minute",
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daesense.cli")
    commands = parser.add_subparsers(dest="command", required=True)
    sim = commands.add_parser("sim", help="one conversion through the convert bench")
    scan = commands.add_parser("scan", help="one scan of the four cells through the scan bench")
    for entry in (sim, scan):
        entry.add_argument("--range", required=True)
        entry.add_argument("--r", required=True)
        entry.add_argument("--corner", default="tt")
        entry.add_argument("--temp", default="")
    sim.add_argument("--cell", default="0")
    mismatch = commands.add_parser("mismatch", help="gain_ratio over fixed mismatch seeds")
    mismatch.add_argument("--range", required=True)
    mismatch.add_argument("--samples", type=int, default=30)
    commands.add_parser("pex", help="the main benches at typical on the extracted blocks")
    arguments = parser.parse_args(argv)
    try:
        command = None if arguments.command == "pex" else signoff_command(arguments)
    except UsageError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    if shutil.which("signoff") is None:
        print("error: the signoff command is not on PATH; the project needs it", file=sys.stderr)
        return 2
    if command is None:
        return pex()
    print(" ".join(command), flush=True)
    print(RUN_TIMES[arguments.command], flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    try:
        lines = report(arguments, command, result.stdout)
    except UsageError as problem:
        sys.stdout.write(result.stdout)
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
