#!/usr/bin/env python3
"""make sweep: the model sweep, its transistor points, and the datasheet's tables and plots."""

import argparse
import csv
import importlib.util
import io
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daesense.cli import drawn_blocks  # noqa: E402
from daesense.measure import error_pct  # noqa: E402
from daesense.model import ideal_code  # noqa: E402
from daesense.spice import SimulationError, read_raw  # noqa: E402
from daesense.units import UnitError, parse_resistance  # noqa: E402


def bench_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_sweep = bench_module("model_sweep")
model_agreement = bench_module("model_agreement")

CONFIG = "benches/sweep.toml"
CORNERS = ("tt", "ss", "ff")
OUT = ROOT / "build" / "sweep"
WORKERS = "3"
DOCUMENT = ROOT / "doc" / "datasheet.md"
WHOLE_RUN = ROOT / "build" / "signoff" / "daesense" / "spec" / "values.csv"
CORE_REPORT = ROOT / "build" / "signoff" / "daesense_core" / "report.json"
LIMITS = (ROOT / "signoff" / "daesense.limits.toml", ROOT / "signoff" / "daesense.toml")

# name: the bench and its values, and the minutes it takes on three cores
RUNS = {
    "model_sweep": (["model_sweep", "--corner", ",".join(CORNERS)], 6),
    "model_agreement": (["model_agreement", "--corner", ",".join(CORNERS)], 15),
    "convert": (["convert", "--corner", "tt", "--at", "range_b=0", "--at", "rcell=47k"], 1),
}

DRAWN = {"daesense_ota", "daesense_clamp", "daesense_column", "daesense_mirror", "daesense_integrator",
         "daesense_comparator", "daesense_reference", "daesense_bias", "daesense_drivers", "daesense_core"}
WHOLE = "extracted front end"
MACRO = "daesense_core"
SOURCES = {
    "whole": WHOLE,
    "power_down": WHOLE + ", controller as routed kit cells",
    "core": "extracted",
    "model": "model",
    "agreement": "model against " + WHOLE,
}


class DatasheetError(RuntimeError):
    pass


# Runs

def command(name):
    values, _ = RUNS[name]
    return ["signoff", "sim", CONFIG, *values, "-j", "1", "--out", f"build/sweep/{name}"]


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def run(name):
    words = command(name)
    print(f"{' '.join(words)}  (about {RUNS[name][1]} min)", flush=True)
    started = time.monotonic()
    revision = commit()

    # the record of an earlier run goes first, so that a failed run leaves none to write from
    record = read_record()
    record.pop(name, None)
    (OUT / "runs.json").write_text(json.dumps(record, indent=1) + "\n")

    environment = dict(os.environ, DAESENSE_WORKERS=WORKERS)
    lines = []
    with subprocess.Popen(words, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            lines.append(line)
            text = line.rstrip()
            print(f"  {text[:150]}{' ...' if len(text) > 150 else ''}", flush=True)
    seconds = time.monotonic() - started
    log = OUT / f"{name}.log"
    log.write_text("".join(lines))
    if process.returncode != 0 or any(line.startswith("SIGNOFF ERROR") for line in lines):
        raise DatasheetError(f"{name}: signoff sim failed after {seconds:.0f} s, see {shown(log)}")
    record[name] = {"command": " ".join(words), "finished": datetime.now().strftime("%Y-%m-%d %H:%M"),
                    "seconds": round(seconds), "commit": revision}
    (OUT / "runs.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{name}: done in {seconds / 60:.1f} min", flush=True)


def read_record():
    path = OUT / "runs.json"
    if not path.is_file():
        return {}
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError:
        raise DatasheetError(f"{shown(path)} is garbled; run make sweep again") from None


def run_record(name):
    record = read_record().get(name)
    if not record:
        raise DatasheetError(f"no {name} run in build/sweep; run make sweep")
    return record


# Inputs

def read_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise DatasheetError(f"{what}: {text} is not a finite number")
    return value


def csv_records(path, columns):
    """(where, record) for each line of a sweep CSV with exactly these columns."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make sweep")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {columns}")
        records = []
        for number, raw in enumerate(reader, start=2):
            where = f"{path}, line {number}"
            if None in raw.values() or None in raw:
                raise DatasheetError(f"{where}: wrong number of fields")
            records.append((where, raw))
    return records


def read_sweep(path):
    """Rows of one corner's sweep.csv, each range complete on the sweep's own grid."""
    rows = []
    for where, raw in csv_records(path, model_sweep.SWEEP_COLUMNS):
        if raw["range"] not in ("A", "B"):
            raise DatasheetError(f"{where}: range {raw['range']!r}")
        row = {key: read_number(raw[key], f"{where}, {key}") for key in model_sweep.SWEEP_COLUMNS if key != "range"}
        row["range"] = raw["range"]
        if row["code"] != int(row["code"]) or not 0 <= row["code"] <= 255 or row["over"] not in (0, 1):
            raise DatasheetError(f"{where}: code {raw['code']} and OVER {raw['over']} are not a converter's")
        rows.append(row)
    for range_b in (0, 1):
        expected = model_sweep.grid(range_b)
        found = [row["rcell_ohms"] for row in rows if row["range"] == "AB"[range_b]]
        if len(found) != len(expected) or any(abs(a / b - 1) > 1e-5 for a, b in zip(found, expected)):
            raise DatasheetError(f"{path}: range {'AB'[range_b]} has {len(found)} points, not the "
                                 f"{len(expected)} of the sweep's grid; the file is cut short or garbled")
    return rows


def read_silicon(path):
    rows = []
    for where, raw in csv_records(path, model_sweep.SILICON_COLUMNS):
        row = {key: read_number(raw[key], f"{where}, {key}")
               for key in ("temp_c", "rref_ohms", "rcell_ohms", "ideal", "code", "over")}
        row.update(resistor=raw["resistor"], range=raw["range"])
        rows.append(row)
    wanted = {(resistor, temperature, name) for resistor in model_sweep.SILICON_CORNERS
              for temperature in model_sweep.SILICON_TEMPERATURES for name in "AB"}
    found = {(row["resistor"], row["temp_c"], row["range"]) for row in rows}
    if found != wanted or len(rows) != len(wanted):
        raise DatasheetError(f"{path}: expected one row for each resistor corner, temperature and range")
    return rows


def read_figures(path, names):
    """name = value lines of a file, every name asked for present."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make sweep")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = read_number(match.group(2), f"{path}, {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return found


def schematic_blocks(log):
    """Blocks that a signoff sim run simulated as schematic, from its closing line."""
    text = log.read_text()
    if re.search(r"^Not a sign-off\. (?:Configured|Extracted) netlists;", text, re.MULTILINE):
        return set()
    match = re.search(r"^Not a sign-off\. Schematic of ([\w, ]+);", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{log.name} does not say which blocks were schematic")
    return {name.strip() for name in match.group(1).split(",")}


def check_schematic(log):
    found = schematic_blocks(log)
    if found:
        raise DatasheetError(f"{log.name}: schematic blocks {', '.join(sorted(found))}, where the datasheet "
                             "describes every block as drawn")


@dataclass
class Value:
    row: str
    corner: str
    key: str
    value: float
    unit: str
    netlist: str


def read_values(path, run):
    """values.csv of a signoff run: row, where, value, unit, netlist."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing; "
                             f"the datasheet needs the whole run, {run}")
    values = []
    for where, raw in csv_records(path, ["row", "where", "value", "unit", "netlist"]):
        corner, _, key = raw["where"].partition(" ")
        values.append(Value(raw["row"], corner, key.strip(), read_number(raw["value"], where), raw["unit"],
                            raw["netlist"]))
    return values


def limits():
    """Each [[spec]] row's min and max, and the corners' supply and temperature."""
    rows, corners = {}, {}
    for path in LIMITS:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"))
        for corner in config.get("corner", []):
            corners[corner["name"]] = (corner["vdd"], corner["temp"])
    return rows, corners


# Figures

def pick(values, side="max"):
    """Minimum, typical and maximum of (corner, value) pairs.

    Typical is the tt value, the one nearest the limit when tt has several. A row at one corner
    other than tt fills the column of its limit's side alone.
    """
    if not values:
        raise DatasheetError("no value to pick from")
    corners = {corner for corner, _ in values}
    numbers = [value for _, value in values]
    typical = [value for corner, value in values if corner == "tt"]
    typ = (max(typical) if side == "max" else min(typical)) if typical else None
    if len(corners) > 1:
        return min(numbers), typ, max(numbers)
    if typical:
        return None, typ, None
    return (None, None, max(numbers)) if side == "max" else (min(numbers), None, None)


def spread(values):
    """The lower and upper bound of a statistic row (mean less and plus 3 sigma)."""
    numbers = [value for _, value in values]
    if len(numbers) != 2:
        raise DatasheetError(f"a 3 sigma row holds {len(numbers)} values, not its two bounds")
    return min(numbers), None, max(numbers)


def resistance_text(ohms):
    if ohms >= 1e6:
        return f"{ohms / 1e6:g} MOhm"
    if ohms >= 1e3:
        return f"{ohms / 1e3:g} kOhm"
    return f"{ohms:g} Ohm"


def conditions_of(key):
    """Range, resistance, temperature, supply and sample count of a values.csv key."""
    found = {}
    try:
        for name, value in re.findall(r"(\w+)=([^\s,]+)", key):
            if name == "range_b":
                found["range"] = "range " + {0.0: "A", 1.0: "B"}[float(value)]
            elif name == "rcell":
                found["rcell"] = parse_resistance(value)
            elif name == "temp":
                found["temp"] = f"{float(value):g} C"
            elif name == "vdd":
                found["vdd"] = f"{float(value):g} V"
    except (KeyError, ValueError, UnitError) as problem:
        raise DatasheetError(f"condition {key!r} is garbled ({problem})") from None
    samples = re.search(r"3sigma of (\d+) samples", key)
    if samples:
        found["samples"] = f"3 sigma of {samples.group(1)} samples"
    return found


def describe(keys):
    """Conditions of one or more values.csv keys such as 'range_b=1 rcell=2meg temp=70'.

    Keys that differ in their resistance alone are described together.
    """
    keys = [keys] if isinstance(keys, str) else list(keys)
    parsed = [conditions_of(key) for key in keys]
    rest = [{name: value for name, value in item.items() if name != "rcell"} for item in parsed]
    if any(item != rest[0] for item in rest):
        raise DatasheetError(f"conditions {', '.join(keys)} differ in more than the resistance")
    cells = sorted({item["rcell"] for item in parsed if "rcell" in item})
    parts = [rest[0][name] for name in ("range",) if name in rest[0]]
    if cells:
        texts = [resistance_text(ohms) for ohms in cells]
        parts.append(texts[0] if len(texts) == 1 else f"{', '.join(texts[:-1])} and {texts[-1]}")
    parts += [rest[0][name] for name in ("temp", "vdd", "samples") if name in rest[0]]
    return ", ".join(parts)


def number_text(value, digits=3):
    if value is None:
        return "-"
    if value == 0:
        return "0"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    text = f"{value:.{digits}g}"
    return text if "e" not in text else f"{value:.2e}"


def limit_text(low, high, scale):
    if low is not None and high is not None:
        return f"{number_text(low * scale)} to {number_text(high * scale)}"
    if high is not None:
        return f"at most {number_text(high * scale)}"
    if low is not None:
        return f"at least {number_text(low * scale)}"
    return ""


@dataclass
class Characteristic:
    row: str
    parameter: str
    source: str
    # one line for every resistance of the row, not one a resistance
    together: bool = False
    # fixed conditions of a row that names none
    conditions: str = None
    note: str = ""
    unit: str = None
    scale: float = 1.0
    statistic: bool = False
    joiner: str = ", "


CHARACTERISTICS = [
    Characteristic("code_error_a", "Code error beyond 1 LSB", "whole", unit="% of reading"),
    Characteristic("code_error_b", "Code error beyond 1 LSB", "whole", unit="% of reading"),
    Characteristic("conversion_typical", "Code error beyond 1 LSB", "whole", unit="% of reading"),
    Characteristic("conversion_corners", "Code error beyond 1 LSB", "whole", unit="% of reading"),
    Characteristic("after_over_range", "Code error beyond 1 LSB", "whole", unit="% of reading",
                   note="read in range A directly after an over-range read in range B"),
    Characteristic("power_down_mid_conversion", "Code error beyond 1 LSB", "whole", unit="% of reading",
                   note="after 2 us of power-down in INTEGRATE"),
    Characteristic("gain_ratio_a", "Path gain error, mismatch", "core", statistic=True),
    Characteristic("gain_ratio_b", "Path gain error, mismatch", "core", statistic=True),
    Characteristic("peak_cell_a", "Peak cell voltage, START to DONE", "whole", together=True, unit="mV",
                   scale=1e3),
    Characteristic("peak_cell_b", "Peak cell voltage, START to DONE", "whole", together=True, unit="mV",
                   scale=1e3),
    Characteristic("peak_cell_whole_run_a", "Peak cell voltage, power-down to DONE", "whole", together=True,
                   unit="mV", scale=1e3),
    Characteristic("peak_cell_whole_run_b", "Peak cell voltage, power-down to DONE", "whole", together=True,
                   unit="mV", scale=1e3),
    Characteristic("peak_cell_supply_ramp", "Peak cell voltage, supply ramp to DONE", "whole",
                   note="10 us supply ramp", unit="mV", scale=1e3),
    Characteristic("clamp_phase_margin", "Clamp loop phase margin", "core", note="cell load", joiner=" "),
    Characteristic("code_noise", "Code noise sigma, estimate from .noise", "model",
                   conditions="range B, 2 MOhm"),
    Characteristic("model_agreement", "Model against transistors, worst code difference", "agreement",
                   conditions="five resistances a range"),
]

POWER = [
    Characteristic("supply_current", "Mean supply current over a conversion", "whole"),
    Characteristic("power_down_current", "Supply current in power-down", "power_down"),
]


def check_netlists(values):
    """The source words hold only while the whole run's blocks are as the datasheet says."""
    drawn = set(drawn_blocks())
    if drawn != DRAWN:
        raise DatasheetError(f"signoff/daesense.toml draws {', '.join(sorted(drawn)) or 'nothing'}, where the "
                             f"datasheet describes {', '.join(sorted(DRAWN))} as drawn")
    for value in values:
        if not value.row.startswith(("peak_", "code_error", "conversion_", "supply_current", "power_down",
                                     "gain_ratio", "clamp_phase")):
            continue
        # power_down runs the controller as the kit's cells, which signoff counts as schematic
        expected = "schematic" if value.row == "power_down_current" else "configured"
        if value.netlist != expected:
            raise DatasheetError(f"values.csv: {value.row} ran on '{value.netlist}', where the datasheet "
                                 f"expects '{expected}', every block extracted")


def characteristic_lines(entries, values, run):
    specs, corner_supplies = limits()
    lines = []
    for entry in entries:
        own = [value for value in values if value.row == entry.row]
        if not own:
            raise DatasheetError(f"the whole run ({run}) has no value of the row {entry.row}")
        if entry.row not in specs:
            raise DatasheetError(f"no [[spec]] row {entry.row} in the configuration")
        low, high = specs[entry.row]
        side = "min" if high is None else "max"
        groups = {}
        for value in own:
            groups.setdefault("" if entry.together else value.key, []).append(value)
        for key, group in groups.items():
            pairs = [(value.corner, value.value) for value in group]
            found = spread(pairs) if entry.statistic else pick(pairs, side)
            conditions = describe(sorted({value.key for value in group}))
            if entry.conditions:
                conditions = f"{entry.conditions}, {conditions}" if conditions else entry.conditions
            if entry.note:
                conditions = f"{conditions}{entry.joiner}{entry.note}" if conditions else entry.note
            corners = sorted({value.corner for value in group}, key=lambda name: CORNERS.index(name)
                             if name in CORNERS else len(CORNERS))
            if corners != list(CORNERS):
                named = [f"{name} ({corner_supplies[name][0]:g} V, {corner_supplies[name][1]:g} C)"
                         if name in corner_supplies else name for name in corners]
                conditions = f"{conditions}, {' and '.join(named)}" if conditions else " and ".join(named)
            unit = entry.unit if entry.unit is not None else group[0].unit
            cells = [number_text(None if number is None else number * entry.scale) for number in found]
            lines.append(f"| {entry.parameter} | {conditions} | {' | '.join(cells)} | {unit} | "
                         f"{limit_text(low, high, entry.scale)} | {SOURCES[entry.source]} |")
    return lines


def characteristics_table(entries, values, run):
    head = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |",
            "|---|---|---|---|---|---|---|---|"]
    return head + characteristic_lines(entries, values, run)


# Model figures, one a corner

MODEL_PARAMETERS = [
    ("rref_kohm", "Reference resistor, simulated (no temperature law)", "kOhm"),
    ("integrator_pf", "Integrator capacitance", "pF"),
    ("trip_v", "Comparator falling trip (VT)", "V"),
    ("hysteresis_mv", "Comparator hysteresis", "mV"),
    ("deint_delay_ns_a", "Comparator delay at the DEINT slope, range A", "ns"),
    ("int_leak_pa_high", "INT leakage at 0.5 V above the trip", "pA"),
    ("gain_ratio_pct_a_200k", "Path gain error, range A, 200 kOhm", "%"),
    ("gain_ratio_pct_b_2meg", "Path gain error, range B, 2 MOhm", "%"),
    ("gain_ratio_sigma_pct_a_20k", "Path gain mismatch sigma, range A, 20 kOhm", "%"),
    ("gain_ratio_sigma_pct_b_2meg", "Path gain mismatch sigma, range B, 2 MOhm", "%"),
]

NOISE_PARTS = [
    ("noise_integrate_lsb", "Signal path, integrate window"),
    ("noise_deintegrate_lsb", "Signal path, de-integrate window"),
    ("noise_cell_thermal_lsb", "Cell, 4kT/R added by hand"),
    ("noise_reference_thermal_lsb", "Reference, 4kT/R added by hand"),
    ("noise_comparator_lsb", "Comparator, two decisions"),
    ("code_noise_lsb", "Total"),
]

SWEEP_FIGURES = [
    ("worst_error_pct_a", "Worst code error beyond 1 LSB, range A, 20 to 200 kOhm", "% of reading"),
    ("worst_error_pct_b", "Worst code error beyond 1 LSB, range B, 200 kOhm to 2 MOhm", "% of reading"),
    ("code_low_end_a", "Code at 20 kOhm, range A", ""),
    ("code_high_end_a", "Code at 200 kOhm, range A", ""),
    ("code_low_end_b", "Code at 200 kOhm, range B", ""),
    ("code_high_end_b", "Code at 2 MOhm, range B", ""),
    ("sigma_lsb_max_a", "Largest mismatch sigma of the code, range A", "LSB"),
    ("sigma_lsb_max_b", "Largest mismatch sigma of the code, range B", "LSB"),
    ("over_below_kohm_a", "OVER set at and below, range A", "kOhm"),
    ("over_below_kohm_b", "OVER set at and below, range B", "kOhm"),
    ("smallest_code_a", "Smallest code above 0, range A", ""),
    ("smallest_code_b", "Smallest code above 0, range B", ""),
    ("zero_above_kohm_a", "Code 0 at and above, range A", "kOhm"),
    ("zero_above_kohm_b", "Code 0 at and above, range B", "kOhm"),
]


def corner_table(rows, figures, header):
    """Min, typ and max over the corners of figures given as {corner: {name: value}}."""
    lines = [f"| {header} | Min | Typ | Max | Unit |", "|---|---|---|---|---|"]
    for name, label, unit in rows:
        pairs = []
        for corner in CORNERS:
            if name not in figures[corner]:
                raise DatasheetError(f"the {corner} run has no figure {name}")
            pairs.append((corner, figures[corner][name]))
        low, typical, high = pick(pairs)
        lines.append(f"| {label} | {number_text(low, 4)} | {number_text(typical, 4)} | {number_text(high, 4)} "
                     f"| {unit} |")
    return lines


def sweep_folder(corner):
    return OUT / "model_sweep" / "spec" / "model_sweep" / corner


def agreement_folder(corner):
    return OUT / "model_agreement" / "spec" / "model_agreement" / corner


def read_sweeps():
    sweeps, silicon, figures = {}, {}, {}
    names = [name for name, _, _ in MODEL_PARAMETERS] + [name for name, _ in NOISE_PARTS]
    for corner in CORNERS:
        folder = sweep_folder(corner)
        sweeps[corner] = read_sweep(folder / "sweep.csv")
        silicon[corner] = read_silicon(folder / "silicon.csv")
        figures[corner] = read_figures(folder / "parameters" / "figures.txt", names)
        try:
            figures[corner].update(model_sweep.summary(sweeps[corner], silicon[corner]))
        except model_sweep.SweepError as problem:
            raise DatasheetError(f"{folder / 'sweep.csv'}: {problem}") from None
    return sweeps, silicon, figures


AGREEMENT_POINTS = model_agreement.POINTS
agreement_label = model_agreement.label


def read_agreement():
    """Transistor and model codes at each point and corner, with the ideal from the same run."""
    names = ["worst_lsb"] + [f"{kind}_{agreement_label(*point)}" for point in AGREEMENT_POINTS
                             for kind in ("code", "model")]
    log = OUT / "model_agreement.log"
    if not log.is_file():
        raise DatasheetError(f"{shown(log)} is missing; run make sweep")
    check_schematic(log)
    points, worst = {}, {}
    for corner in CORNERS:
        folder = agreement_folder(corner)
        found = read_figures(folder / "command.log", names)
        rref = read_figures(folder / "parameters" / "figures.txt", ["rref_kohm"])["rref_kohm"] * 1e3
        for range_b, ohms in AGREEMENT_POINTS:
            label = agreement_label(range_b, ohms)
            ideal = ideal_code(rref, ohms, range_b)
            code = found[f"code_{label}"]
            points[(corner, range_b, ohms)] = {"code": code, "model": found[f"model_{label}"],
                                               "ideal": ideal, "error_pct": error_pct(code, ideal)}
        worst[corner] = found["worst_lsb"]
    return points, worst


def agreement_table(points, worst):
    lines = ["| Range | Cell | " + " | ".join(f"Ideal {corner}" for corner in CORNERS) + " | "
             + " | ".join(f"Transistors {corner}" for corner in CORNERS) + " | "
             + " | ".join(f"Model {corner}" for corner in CORNERS) + " |",
             "|---|---|" + "---|" * (3 * len(CORNERS))]
    for range_b, ohms in AGREEMENT_POINTS:
        cells = [f"{points[(corner, range_b, ohms)]['ideal']:.2f}" for corner in CORNERS]
        cells += [f"{points[(corner, range_b, ohms)]['code']:.0f}" for corner in CORNERS]
        cells += [f"{points[(corner, range_b, ohms)]['model']:.0f}" for corner in CORNERS]
        lines.append(f"| {'AB'[range_b]} | {resistance_text(ohms)} | {' | '.join(cells)} |")
    limit = limits()[0]["model_agreement"][1]
    verdict = "within" if max(worst.values()) <= limit else "beyond"
    lines += ["", "The worst difference of a transistor code from the model's is "
              + ", ".join(f"{worst[corner]:.0f} LSB at {corner}" for corner in CORNERS)
              + f", {verdict} the specification's {limit:g} LSB."]
    return lines


def silicon_table(silicon):
    """The highest code at each resistor corner and temperature, over the transistor corners."""
    lines = ["| Resistor corner | Temperature (C) | Rref (kOhm) | Ideal code | Highest model code | At |",
             "|---|---|---|---|---|---|"]
    highest = None
    for resistor in model_sweep.SILICON_CORNERS:
        for temperature in model_sweep.SILICON_TEMPERATURES:
            rows = [(corner, row) for corner in CORNERS for row in silicon[corner]
                    if row["resistor"] == resistor and row["temp_c"] == temperature]
            corner, row = max(rows, key=lambda pair: (pair[1]["code"], pair[1]["over"]))
            over = any(other["over"] for _, other in rows)
            lines.append(f"| {resistor} | {temperature:g} | {row['rref_ohms'] / 1e3:.2f} | {row['ideal']:.1f} | "
                         f"{row['code']:.0f}{' (OVER)' if over else ''} | {corner}, range {row['range']} |")
            if highest is None or row["code"] > highest[1]["code"]:
                highest = (corner, row)
    corner, row = highest
    lines += ["", f"The highest code is {row['code']:.0f} (ideal {row['ideal']:.1f}), with the {row['resistor']} "
              f"resistor corner at {row['temp_c']:g} C and the {corner} parameters, in range {row['range']} at "
              f"{resistance_text(row['rcell_ohms'])}."]
    return lines, highest


def read_convert():
    folder = OUT / "convert" / "spec" / "convert"
    found = sorted(folder.glob("tt_range_b_0*_rcell_47k"))
    if len(found) != 1:
        raise DatasheetError(f"expected one tt range A 47k run under {shown(folder)}, found {len(found)}; "
                             "run make sweep")
    log = OUT / "convert.log"
    if not log.is_file():
        raise DatasheetError(f"{shown(log)} is missing; run make sweep")
    check_schematic(log)
    names = ["code", "ideal", "error_pct", "peak_cell_v", "conversion_us", "over", "err"]
    figures = read_figures(found[0] / "post.log", names)
    try:
        vectors = read_raw(found[0] / "convert.raw")
    except SimulationError as problem:
        raise DatasheetError(str(problem)) from None
    for name in ("time", "v(bl0)", "v(xdut.int)", "v(xdut.po_int)", "v(xdut.rev_int)", "v(start)", "v(done)"):
        if name not in vectors:
            raise DatasheetError(f"{shown(found[0] / 'convert.raw')} has no {name}")
    return figures, vectors


def conversion_lines(figures):
    return ["| Figure | Value | Unit |", "|---|---|---|",
            f"| Conversion time, START edge to DONE | {figures['conversion_us']:.1f} | us |",
            f"| Code (ideal) | {figures['code']:.0f} ({figures['ideal']:.2f}) | |",
            f"| Code error beyond 1 LSB | {figures['error_pct']:.2f} | % of reading |",
            f"| Peak cell voltage, START to DONE | {figures['peak_cell_v'] * 1e3:.1f} | mV |",
            f"| OVER, ERR | {figures['over']:.0f}, {figures['err']:.0f} | |"]


def read_areas(path):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing; the datasheet needs the drawn core's run, "
                             "signoff run signoff/daesense_core.toml")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{shown(path)} has no figures") from None
    areas = {}
    for cell in sorted(DRAWN):
        name = f"{cell}.area_um2"
        if name not in figures:
            raise DatasheetError(f"{shown(path)} has no {name}")
        areas[cell] = read_number(figures[name], name)
    return areas


def area_lines(areas):
    blocks = {cell: area for cell, area in areas.items() if cell != MACRO}
    lines = ["| Cell | Area (um2) |", "|---|---|"]
    lines += [f"| {cell.removeprefix('daesense_')} | {area:.0f} |" for cell, area in blocks.items()]
    lines.append(f"| blocks together | {sum(blocks.values()):.0f} |")
    lines.append(f"| the macro, {MACRO}, blocks and straps | {areas[MACRO]:.0f} |")
    return lines


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def stamp(path):
    return datetime.fromtimestamp(path.stat().st_mtime).strftime("%Y-%m-%d %H:%M")


# Plots

PLOTS = {
    "transfer": ROOT / "doc" / "transfer.png",
    "error": ROOT / "doc" / "code_error.png",
    "conversion": ROOT / "doc" / "conversion.png",
}
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
MARKERS = {"tt": "o", "ss": "s", "ff": "^"}
PLOT_LIMIT_BYTES = 100_000


def plot_transfer(sweeps, points, plt):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    rows = sweeps["tt"]
    for range_b, colour in ((0, "tab:blue"), (1, "tab:red")):
        own = [row for row in rows if row["range"] == "AB"[range_b]]
        ohms = [row["rcell_ohms"] for row in own]
        axes.step(ohms, [row["code"] for row in own], where="mid", color=colour,
                  label=f"model, range {'AB'[range_b]}")
        axes.plot(ohms, [min(row["ideal"], 300) for row in own], color=colour, linestyle=":", linewidth=1,
                  label=f"ideal, range {'AB'[range_b]}")
        marks = [(ohms_, point["code"]) for (corner, rb, ohms_), point in points.items() if corner == "tt" and rb == range_b]
        axes.plot([mark[0] for mark in marks], [mark[1] for mark in marks], "o", color=colour, markerfacecolor="none",
                  label=f"transistors, range {'AB'[range_b]}")
    axes.set_xscale("log")
    axes.set_ylim(0, 270)
    axes.axhline(255, color="grey", linewidth=0.8)
    axes.set_xlabel("Cell resistance (Ohm)")
    axes.set_ylabel("Code")
    axes.set_title("Code against cell resistance, tt")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return png(figure, plt)


def plot_error(sweeps, points, plt):
    figure, panes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for range_b, axes in enumerate(panes):
        for corner in CORNERS:
            own = [row for row in sweeps[corner] if row["range"] == "AB"[range_b]
                   and model_sweep.inside(range_b, row["rcell_ohms"])]
            axes.plot([row["rcell_ohms"] for row in own], [row["error_pct"] for row in own],
                      color=COLOURS[corner], linewidth=0.7, label=f"model {corner}")
            marks = [(ohms, point["error_pct"]) for (name, rb, ohms), point in points.items()
                     if name == corner and rb == range_b]
            axes.plot([mark[0] for mark in marks], [mark[1] for mark in marks], MARKERS[corner],
                      color=COLOURS[corner], markerfacecolor="none", markersize=7, markeredgewidth=1.3,
                      label=f"transistors {corner}")
        axes.axhline(3, color="black", linewidth=0.8, label="limit")
        axes.axhline(1.5, color="black", linewidth=0.8, linestyle="--", label="stretch")
        axes.set_xscale("log")
        low, high = model_sweep.RANGES[range_b]
        ticks = [low * factor for factor in (1, 2, 5, 10)]
        axes.set_xticks(ticks, [resistance_text(tick) for tick in ticks])
        axes.xaxis.set_minor_formatter(plt.NullFormatter())
        axes.set_title(f"Range {'AB'[range_b]}")
        axes.set_xlabel("Cell resistance")
        axes.grid(True, which="both", alpha=0.3)
    panes[0].set_ylabel("Code error beyond 1 LSB (% of reading)")
    panes[1].legend(fontsize=7, loc="lower left")
    return png(figure, plt)


def plot_conversion(vectors, plt):
    time_us = vectors["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    top.plot(time_us, vectors["v(xdut.int)"], color="tab:blue", linewidth=0.9)
    top.set_ylabel("INT (V)")
    bottom.plot(time_us, vectors["v(bl0)"] * 1e3, color="tab:red", linewidth=0.9)
    bottom.set_ylabel("BL (mV)")
    bottom.set_xlabel("Time (us)")
    high = vectors["v(start)"].max() / 2
    for name, colour, label in (("v(xdut.po_int)", "tab:green", "INTEGRATE, output branch on INT"),
                                ("v(xdut.rev_int)", "tab:purple", "PARK and DEINT, reversing output on INT")):
        on = vectors[name] > high
        for axes in (top, bottom):
            axes.fill_between(time_us, 0, 1, where=on, color=colour, alpha=0.15, step="mid",
                              transform=axes.get_xaxis_transform(), label=label if axes is top else None)
    top.legend(fontsize=8, loc="upper left")
    top.set_title("One conversion, range A, 47 kOhm, tt")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    return png(figure, plt)


def png(figure, plt):
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # a palette keeps a line plot well under the size limit
    buffer.seek(0)
    packed = io.BytesIO()
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE).save(packed, "PNG",
                                                                                         optimize=True)
    return packed.getvalue()


# The document

def marker(name):
    return (f"<!-- sweep {name} begin: written by scripts/sweep.py -->", f"<!-- sweep {name} end -->")


def replace_blocks(text, blocks):
    for name, body in blocks.items():
        begin, end = marker(name)
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"{shown(DOCUMENT)} has lost the markers of its {name} table")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = f"{head}{begin}\n\n{body}\n\n{end}{tail}"
    return text


def whole_blocks():
    """The characteristics, power and area tables, from the last whole runs alone."""
    whole_run = "signoff run signoff/daesense.toml"
    values = read_values(WHOLE_RUN, whole_run)
    check_netlists(values)
    whole = (f"Written by scripts/sweep.py from build/signoff/daesense/spec/values.csv of `{whole_run}` "
             f"({stamp(WHOLE_RUN)}). Min and max are taken over the corners tt, ss and ff, typ is tt.")
    areas = read_areas(CORE_REPORT)
    text = {
        "characteristics": [whole, ""] + characteristics_table(CHARACTERISTICS, values, whole_run),
        "power": [whole, ""] + characteristics_table(POWER, values, whole_run),
        "area": [f"Written by scripts/sweep.py from build/signoff/daesense_core/report.json of "
                 f"`signoff run signoff/daesense_core.toml` ({stamp(CORE_REPORT)}). Source: drawn layout.", ""]
        + area_lines(areas),
    }
    return {name: "\n".join(lines) for name, lines in text.items()}


def blocks():
    """Every generated table of the datasheet, and the plots' data, or an error before any is written."""
    whole = whole_blocks()
    sweeps, silicon, figures = read_sweeps()
    points, worst = read_agreement()
    convert_figures, vectors = read_convert()
    runs = {name: run_record(name) for name in RUNS}

    def made_by(name, source):
        record = runs[name]
        return (f"Written by scripts/sweep.py from `{record['command']}` of commit {record['commit']}, "
                f"finished {record['finished']}. Source: {source}.")

    silicon_lines, highest = silicon_table(silicon)
    text = {
        "conversion": [made_by("convert", WHOLE), ""] + conversion_lines(convert_figures),
        "model": [made_by("model_sweep", "model, with its parameters from block simulations of the "
                          "extracted blocks"), ""]
        + corner_table(SWEEP_FIGURES, figures, "Model figure") + [""]
        + corner_table(MODEL_PARAMETERS, figures, "Parameter from block simulations"),
        "noise": [made_by("model_sweep", "model, estimate from .noise of the extracted blocks"), ""]
        + corner_table([(name, label, "LSB") for name, label in NOISE_PARTS], figures, "Contribution at 2 MOhm, range B"),
        "agreement": [made_by("model_agreement", f"transistor codes from the {WHOLE}, model codes from "
                              "the same run's block simulations"), ""] + agreement_table(points, worst),
        "silicon": [made_by("model_sweep", "model, with Rref from the reference's temperature law and sheet "
                            "corners, which ngspice drops"), ""] + silicon_lines,
    }
    text = {name: "\n".join(lines) for name, lines in text.items()}
    text.update(whole)
    return text, sweeps, points, vectors, highest


def write_whole():
    """The tables of the last whole runs alone, for a sign-off run between sweeps."""
    DOCUMENT.write_text(replace_blocks(DOCUMENT.read_text(), whole_blocks()))
    print(f"wrote the characteristics, power and area tables of {shown(DOCUMENT)}")


def write_document():
    started = time.monotonic()
    text, sweeps, points, vectors, highest = blocks()
    document = replace_blocks(DOCUMENT.read_text(), text)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    images = {"transfer": plot_transfer(sweeps, points, plt), "error": plot_error(sweeps, points, plt),
              "conversion": plot_conversion(vectors, plt)}
    for name, data in images.items():
        if len(data) > PLOT_LIMIT_BYTES:
            raise DatasheetError(f"{shown(PLOTS[name])} would be {len(data)} bytes, over {PLOT_LIMIT_BYTES}")

    for name, data in images.items():
        PLOTS[name].write_bytes(data)
    DOCUMENT.write_text(document)
    for path in [DOCUMENT] + list(PLOTS.values()):
        print(f"wrote {shown(path)}")
    print(f"datasheet: done in {time.monotonic() - started:.0f} s", flush=True)
    corner, row = highest
    if row["code"] >= 255 or row["over"]:
        raise DatasheetError(f"the silicon temperature law reaches code {row['code']:.0f} at {corner}, "
                             f"{row['resistor']} resistor corner, {row['temp_c']:g} C; it must stay below 255")


def main(argv):
    parser = argparse.ArgumentParser(prog="scripts/sweep.py")
    parser.add_argument("--doc", action="store_true", help="write the datasheet from the last runs, simulating nothing")
    parser.add_argument("--whole", action="store_true",
                        help="write the characteristics, power and area tables alone from the last whole runs")
    parser.add_argument("runs", nargs="*", help=f"runs to make: {', '.join(RUNS)} (default: all)")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.runs if name not in RUNS]
    if unknown:
        raise DatasheetError(f"no run {', '.join(unknown)}; the runs are {', '.join(RUNS)}")
    if arguments.whole:
        write_whole()
        return 0
    started = time.monotonic()
    if not arguments.doc:
        if not WHOLE_RUN.is_file():
            print(f"note: {shown(WHOLE_RUN)} is missing, so the datasheet step will stop after the "
                  "runs; make it with signoff run signoff/daesense.toml, then python3 scripts/sweep.py --doc",
                  flush=True)
        OUT.mkdir(parents=True, exist_ok=True)
        for name in arguments.runs or list(RUNS):
            run(name)
    write_document()
    print(f"sweep: {(time.monotonic() - started) / 60:.1f} min in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DatasheetError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
