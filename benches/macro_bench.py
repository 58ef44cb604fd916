"""A deck on the extracted macro, with inner nets of the macro brought out to ports of its own."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daesense import ROOT  # noqa: E402
from daesense.netlist import NetlistError, bring_out  # noqa: E402
from daesense.parameters import INIT, Corner, ParameterError  # noqa: E402
from daesense.spice import SimulationError, figures, run_deck  # noqa: E402

MACRO = "daesense_core"
STANDARD = {"CORNER", "PROCESS", "VDD", "TEMP", "SEED", "RES", "CAP", "HBT", "HEADER", "NETLIST", "DIR"}


def row_values(environment):
    """The row's own parameters, from SIGNOFF_<NAME> beyond the ones every run gets."""
    return {key[len("SIGNOFF_"):].lower(): value for key, value in environment.items()
            if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):] not in STANDARD}


def build_deck(text, header, netlist, values, name):
    """The deck with the corner's header and the edited macro in place of its .lib line."""
    lines = text.splitlines()
    libraries = [index for index, line in enumerate(lines) if re.match(r"^\.lib\s", line, re.IGNORECASE)]
    parameters = [index for index, line in enumerate(lines) if re.match(r"^\.param\s", line, re.IGNORECASE)]
    if len(libraries) != 1:
        raise ParameterError(f"{name} must have exactly one .lib line, for the corner's header")
    if not parameters:
        raise ParameterError(f"{name} has no .param line")
    line = lines[parameters[0]]
    for key, value in values.items():
        line, count = re.subn(rf"(?<=\s){re.escape(key)}=\S+", f"{key}={value}", line)
        if count != 1:
            raise ParameterError(f"{name}'s first .param line has no {key}")
    # vdd comes from the header
    lines[parameters[0]] = re.sub(r"(?<=\s)vdd=\S+\s*", "", line)
    if lines[parameters[0]].split() == [".param"]:
        lines[parameters[0]] = "* parameters from the header"
    lines[libraries[0]] = f".include {header}\n.include {netlist}"
    kept = [re.sub(r"^(\.include\s+)(benches/)", rf"\g<1>{ROOT}/\2", line, flags=re.IGNORECASE)
            for line in lines if not re.match(r"^\.include\s+spice/", line, re.IGNORECASE)]
    return "\n".join(kept) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/macro_bench.py")
    parser.add_argument("deck")
    parser.add_argument("--bring-out", default="", help="inner nets of the macro, by comma")
    parser.add_argument("--gate", action="append", default=[], help="NET:NEW moves the MOS gates on NET to NEW")
    arguments = parser.parse_args(argv)
    deck = Path(arguments.deck)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            raise ParameterError("SIGNOFF_DIR is not set to a folder")
        if not deck.is_file():
            raise ParameterError(f"{deck} is missing")
        corner = Corner.from_environment()
        gates = {}
        for pair in arguments.gate:
            net, _, new = pair.partition(":")
            if not net or not new:
                raise ParameterError(f"--gate {pair!r} is not NET:NEW")
            gates[net] = new
        nets = [net for net in arguments.bring_out.split(",") if net]
        edited = bring_out(corner.netlist.read_text(), MACRO, nets, gates)
        netlist = folder / "macro.spice"
        netlist.write_text(edited)
        text = build_deck(deck.read_text(), corner.header, netlist, row_values(os.environ), deck.name)
        log = run_deck(text, folder / deck.stem, init=INIT, timeout=1800)
    except (ParameterError, NetlistError, SimulationError, OSError) as problem:
        print(f"{deck.stem} failed: {problem}", file=sys.stderr)
        return 1
    found = figures(log)
    if not found:
        print(f"{deck.stem} failed: the run printed no figure", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
