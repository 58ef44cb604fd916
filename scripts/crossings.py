"""make crossings: each block's shortest bench at the crossings of benches/crossings.toml.

Writes the tables of doc/crossings.md between its markers, from signoff sim's own figure and
row lines. The runs take about 20 minutes on 4 cores. Group names as arguments run those groups
alone; --table writes the tables again from the logs of the last runs.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daesense.cli import bench_lines  # noqa: E402
CONFIG = "benches/crossings.toml"
CROSSINGS = "ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives"
DOCUMENT = ROOT / "doc" / "crossings.md"
BEGIN = "<!-- crossings begin: written by scripts/crossings.py -->"
END = "<!-- crossings end -->"

# name, bench, corners, --at values, mismatch samples, the rows of the specification that these
# runs judge (none for the nominal gain_ratio runs, since signoff judges its rows on samples)
GROUPS = [
    ("loop", "clamp_loop", CROSSINGS, ["rcell=20k,2meg"], None, ["clamp_phase_margin"]),
    ("ratio", "gain_ratio", CROSSINGS, ["range_b=0,1"], 0, []),
    ("convert_a", "convert", CROSSINGS, ["range_b=0", "rcell=20k,63k,200k"], None,
     ["code_error_a", "peak_cell_a"]),
    ("convert_b", "convert", CROSSINGS, ["range_b=1", "rcell=200k,630k,2meg"], None,
     ["code_error_b", "peak_cell_b"]),
    ("power_down", "power_down", CROSSINGS, [], None, ["power_down_current"]),
    ("ratio_300_a", "gain_ratio", "tt", ["range_b=0"], 300, ["gain_ratio_a"]),
    ("ratio_300_b", "gain_ratio", "tt", ["range_b=1"], 300, ["gain_ratio_b"]),
]

ROW_LINE = re.compile(r"^row (\w+), (.*?): (.*?\)) at (\S+)(.*)$")

# figures shown for each bench
SHOWN = {
    "clamp_loop": ["pm_deg", "ugb_hz"],
    "gain_ratio": ["error_pct"],
    "convert": ["code", "ideal", "error_pct", "peak_cell_v"],
    "power_down": ["idd_na"],
}


def command(group, cores):
    name, bench, corners, values, samples, rows = group
    words = ["signoff", "sim", CONFIG, bench, "--corner", corners, "-j", str(cores),
             "--out", f"build/crossings/{name}"]
    for value in values:
        words += ["--at", value]
    if samples is not None:
        words += ["--samples", str(samples)]
    return words


def log_path(group):
    return ROOT / "build" / "crossings" / f"{group[0]}.log"


def run(group, cores):
    words = command(group, cores)
    print(" ".join(words), flush=True)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    log = log_path(group)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "SIGNOFF ERROR" in result.stdout:
        raise RuntimeError(f"{group[0]}: signoff sim failed, see {log}")
    print(f"{group[0]}: done", flush=True)


def read(group):
    """Figure lines and the verdicts of the group's rows, from its log."""
    name, bench, _, _, samples, rows = group
    log = log_path(group)
    if not log.is_file():
        raise RuntimeError(f"{name}: no log at {log}; run make crossings")
    text = log.read_text()
    figures, verdicts = [], []
    if not samples:
        for corner, values, found in bench_lines(text, bench):
            given = dict(re.findall(r"(\w+)=([^,]+)", found))
            shown = ", ".join(f"{key} {given[key]}" for key in SHOWN[bench] if key in given)
            figures.append((corner, bench, " ".join(values), shown))
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match and match.group(1) in rows:
            verdicts.append((match.group(4), match.group(1), match.group(2), match.group(3),
                             match.group(5).strip()))
    if not samples and not figures:
        raise RuntimeError(f"{name}: no {bench} figures in {log}")
    if rows and not verdicts:
        raise RuntimeError(f"{name}: no row of {', '.join(rows)} in {log}")
    return figures, verdicts


def tables(groups):
    runs = [" ".join(command(group, 2)) for group in groups]
    figures, verdicts = [], []
    for group in groups:
        found = read(group)
        figures += found[0]
        verdicts += found[1]
    figure_lines = ["| Corner | Bench | Values | Figures |", "|---|---|---|---|"]
    figure_lines += [f"| {corner} | {bench} | {values or '-'} | {shown} |"
                     for corner, bench, values, shown in figures]
    verdict_lines = ["| Row | Verdict | Worst figure (limit) | Where |", "|---|---|---|---|"]
    verdict_lines += [f"| {row} | {verdict} | {figure} | {corner} {rest} |"
                      for corner, row, verdict, figure, rest in verdicts]
    return (f"Written by scripts/crossings.py on {date.today().isoformat()} from the runs\n\n"
            + "\n".join(f"    {run}" for run in runs) + "\n\n"
            + "\n".join(figure_lines) + "\n\nsignoff's verdicts over those runs:\n\n"
            + "\n".join(verdict_lines))


def attempt(group):
    try:
        run(group, 2)
    except RuntimeError as problem:
        return str(problem)
    return None


def main(argv):
    if "--table" not in argv:
        chosen = [group for group in GROUPS if not argv or group[0] in argv]
        unknown = set(argv) - {group[0] for group in GROUPS}
        if unknown:
            raise RuntimeError(f"no group {', '.join(sorted(unknown))}; groups are "
                               f"{', '.join(group[0] for group in GROUPS)}")
        with ThreadPoolExecutor(max_workers=2) as pool:
            problems = [problem for problem in pool.map(attempt, chosen) if problem]
        if problems:
            raise RuntimeError("; ".join(problems))
    text = DOCUMENT.read_text()
    if BEGIN not in text or END not in text:
        raise RuntimeError(f"{DOCUMENT} has lost its markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    DOCUMENT.write_text(f"{head}{BEGIN}\n\n{tables(GROUPS)}\n\n{END}{tail}")
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuntimeError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
