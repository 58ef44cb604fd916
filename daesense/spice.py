"""ngspice runs and raw files."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import ROOT

OSDI = ROOT / "build" / "models" / "memristor.osdi"


class SimulationError(RuntimeError):
    pass


def run_deck(deck: str, folder: Path, osdi=(OSDI,), timeout=600, init=(), check=True, tolerate=()) -> str:
    """Run one batch deck in its own folder and return its log.

    tolerate holds patterns of error lines that do not fail the run by themselves; the caller
    must then check the results it reads.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for library in osdi:
        if not Path(library).is_file():
            raise SimulationError(f"{library} is missing; run 'make models' first")
    lines = list(init) + [f"osdi {Path(lib).resolve()}" for lib in osdi]
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in lines))
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in re.findall(r"^\s*Error.*$", log, re.MULTILINE)
              if not any(re.search(pattern, line) for pattern in tolerate)]
    if check and (result.returncode != 0 or errors):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return log


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log: str, names=None) -> dict:
    """Every 'name = number' line of a log, or exactly the names asked for, each one present."""
    found = {}
    for name, value in re.findall(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", log, re.MULTILINE):
        found[name.lower()] = float(value)
    if names is None:
        return found
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return {name: found[name] for name in names}


def read_raw(path) -> dict:
    """Vectors of an ngspice raw file (binary or ascii, real, one plot)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file {path} is missing")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SimulationError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            if count <= 0:
                raise SimulationError(f"{path}: no variables declared")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise SimulationError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    if "complex" in header.get("Flags", ""):
        raise SimulationError(f"{path}: complex plots are not read here")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no point count") from None
    width = len(names)
    if kind == "Binary":
        expected = points * width * 8
        body = data[position:position + expected]
        if len(body) != expected:
            raise SimulationError(f"{path}: {len(body)} data bytes, expected {expected}")
        table = np.frombuffer(body, dtype="<f8").reshape(points, width)
    else:
        tokens = data[position:].decode("latin-1").split()
        try:
            numbers = [float(token) for index, token in enumerate(tokens) if index % (width + 1) != 0]
        except ValueError:
            raise SimulationError(f"{path}: garbled ascii data") from None
        if len(numbers) != points * width:
            raise SimulationError(f"{path}: {len(numbers)} values, expected {points * width}")
        table = np.array(numbers).reshape(points, width)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index] for index, name in enumerate(names)}
