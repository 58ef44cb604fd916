#!/usr/bin/env python3
"""Writes the results table of README.md from the last whole sign-off runs.

The table sits between the two result markers of README.md and names the runs that made it:
the whole front end (signoff/daesense.toml), then the drawn blocks and macro (signoff/daesense_core.toml).
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results begin: written by scripts/results_table.py -->"
END = "<!-- results end -->"


def read_table(path):
    rows = []
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"{path}: row with {len(cells)} cells, header has {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def netlist(row):
    """What a row was simulated on. Every bench of the whole front end holds the extracted macro;
    block benches hold their block's extraction."""
    if not row["Worst"]:
        return ""
    name = row["Row"]
    if name.startswith("Controller"):
        if "slack" in name or "violations" in name:
            return "routed sky130_fd_sc_hd cells"
        return "RTL"
    if name.startswith("Code noise"):
        return "model, from .noise of the extracted blocks"
    if name.startswith("Model against transistors"):
        return "model against the extracted macro"
    if name.startswith("Supply current in power-down"):
        return "extracted macro, controller as routed kit cells"
    if name.startswith("Cell path against reference path"):
        return "extracted mirror"
    if name.startswith("Current the column bank draws"):
        return "extracted column"
    if "model" in row["Status"]:
        return "model"
    if row["Status"].startswith(("met", "failed", "missed")):
        return "extracted macro"
    return ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="how the run was made, e.g. its command and date")
    parser.add_argument("--table", action="append",
                        help="spec/table.md of a run (default: both configurations' last runs)")
    arguments = parser.parse_args()
    tables = arguments.table or [str(ROOT / f"build/signoff/{name}/spec/table.md")
                                 for name in ("daesense", "daesense_core")]
    rows = [row for table in tables for row in read_table(Path(table))]
    out = [BEGIN, "", f"Run: {arguments.run}.", "",
           "| Row | Limit | Figure | Unit | Where | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        out.append(f"| {row['Row']} | {row['Limit']} | {row['Worst']} | {row['Unit']} | {row['Where']} | "
                   f"{netlist(row)} | {row['Status']} |")
    out += ["", END]
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no result markers")
    head, _, rest = text.partition(BEGIN)
    _, _, tail = rest.partition(END)
    readme.write_text(head + "\n".join(out) + tail)


if __name__ == "__main__":
    main()
