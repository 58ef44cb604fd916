"""Checked entry points behind make sim and make mismatch."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib

from . import ROOT
from .units import UnitError, parse_resistance, spice_resistance

CONFIG = "signoff/daesense.toml"
LIMITS = ROOT / "signoff" / "daesense.limits.toml"
RANGES = {"A": 0, "B": 1}
TEMPERATURES = (0.0, 70.0)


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


def signoff_command(arguments):
    if arguments.command == "sim":
        range_b = check_range(arguments.range)
        try:
            ohms = parse_resistance(arguments.r)
        except UnitError as problem:
            raise UsageError(f"R={arguments.r!r}: {problem}") from None
        command = ["signoff", "sim", CONFIG, "convert", "--out", "build/sim", "--corner", check_corner(arguments.corner),
                   "--at", f"range_b={range_b}", "--at", f"rcell={spice_resistance(ohms)}"]
        if arguments.temp:
            command += ["--at", f"temp={check_temperature(arguments.temp)}"]
        return command
    range_b = check_range(arguments.range)
    return ["signoff", "sim", CONFIG, "gain_ratio", "--corner", "tt", "--at", f"range_b={range_b}",
            "--samples", str(arguments.samples)]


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
    drawn = []
    for cell in config.get("library", {}).get("cells", []):
        layout = next((entry.get("layout", default) for entry in config.get("cell", []) if entry["name"] == cell),
                      default)
        if layout:
            drawn.append(cell)
    return drawn


def netlist(drawn):
    if not drawn:
        return "schematic"
    return f"extracted {', '.join(cell.removeprefix('daesense_') for cell in drawn)}, the rest schematic"


def describe(figures, drawn):
    lines = []
    for label, name, form, *scale in SIM_FIGURES:
        if name not in figures:
            raise UsageError(f"convert printed no {name}")
        lines.append(f"{label:<22}{form.format(figures[name] * (scale[0] if scale else 1))}")
    lines.append(f"{'netlist':<22}{netlist(drawn)}")
    return lines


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daesense.cli")
    commands = parser.add_subparsers(dest="command", required=True)
    sim = commands.add_parser("sim", help="one conversion through the convert bench")
    sim.add_argument("--range", required=True)
    sim.add_argument("--r", required=True)
    sim.add_argument("--corner", default="tt")
    sim.add_argument("--temp", default="")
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
    if arguments.command == "sim":
        print("one conversion on one core, about a minute", flush=True)
    output = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            output.append(line)
            if arguments.command == "mismatch":
                sys.stdout.write(line)
                sys.stdout.flush()
    text = "".join(output)

    if arguments.command == "mismatch":
        if not re.search(r"^gain_ratio \S+.*: \w+=", text, re.MULTILINE):
            print("error: gain_ratio printed no figures", file=sys.stderr)
            return 1
        return 0

    values = [word for word, previous in zip(command, [""] + command) if previous == "--at"]
    try:
        lines = describe(bench_figures(text, "convert", values), drawn_blocks())
    except UsageError as problem:
        sys.stdout.write(text)
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
