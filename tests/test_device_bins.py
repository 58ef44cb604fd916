"""Every MOS geometry of the design passes the kit's BSIM4 parameter checks.

The sign-off tool runs ngspice with the model checks off, where a geometry with a fatal
parameter (a negative Pclm, say) still simulates, wrongly. The geometries are those of the
schematics and of the drawn blocks' extracted netlists (make extract), whose fingers can differ.
"""

import re

import pytest

from daesense import ROOT
from daesense.spice import run_deck

DEVICE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_01v8\w*)\s+W=([\d.]+)\s+L=([\d.]+)",
                    re.IGNORECASE)
EXTRACTED_DEVICE = re.compile(r"^X\S+(?:\s+\S+){4}\s+(sky130_fd_pr__[np]fet_01v8\w*)\s.*\bw=([\d.]+)\s+l=([\d.]+)")
# the kit's cells in the routed controller give their sizes in micrometres as w=420000u
CELL_DEVICE = re.compile(r"^X\S+(?:\s+\S+){4}\s+(sky130_fd_pr__[np]fet_01v8\w*)\s+w=([\d.e+]+)u\s+l=([\d.e+]+)u")
DRAWN = ["ota", "clamp", "column", "mirror", "integrator", "comparator", "reference", "bias", "drivers", "core"]
ROUTED = ROOT / "build" / "logic" / "daesense_ctrl_routed.sp"


def netlists():
    extracted = [ROOT / "build" / "extracted" / f"daesense_{block}.spice" for block in DRAWN]
    missing = [path.name for path in extracted + [ROUTED] if not path.is_file()]
    if missing:
        pytest.fail(f"no netlist {', '.join(missing)}; run make build and make extract")
    return sorted((ROOT / "spice").glob("*.sp")) + [ROOT / "benches/include/frontend.sp"] + extracted + [ROUTED]


def geometries():
    found = set()
    for path in netlists():
        for line in path.read_text().splitlines():
            match = DEVICE.match(line) or EXTRACTED_DEVICE.match(line)
            if match:
                found.add((match.group(1), float(match.group(2)), float(match.group(3))))
            match = CELL_DEVICE.match(line)
            if match:
                found.add((match.group(1), round(float(match.group(2)) / 1e6, 4), round(float(match.group(3)) / 1e6, 4)))
    return sorted(found)


def test_geometries_found():
    found = geometries()
    assert len(found) > 20
    assert ("sky130_fd_pr__pfet_01v8", 17.5, 0.7) in found
    assert ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15) in found


@pytest.mark.parametrize("corner, temperature", [("ss", 0), ("ss", 70), ("ff", 0), ("ff", 70), ("tt", 27)])
def test_no_fatal_parameter(tmp_path, corner, temperature):
    lines = ["device bins", f".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             f".temp {temperature}", "vd d 0 0.5", "vg g 0 0.5"]
    for index, (model, width, length) in enumerate(geometries()):
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        lines.append(f"XM{index} d g 0 0 {model} W={width} L={length} nf=1 ad={area:.4f} as={area:.4f} "
                     f"pd={perimeter:.4f} ps={perimeter:.4f}")
    lines += [".control", "op", ".endc", ".end", ""]
    log = run_deck("\n".join(lines), tmp_path, osdi=(), init=["set ngbehavior=hsa"], check=False)
    fatal = re.findall(r"model (xm\d+)\S*\n(?:.*\n){0,6}?Fatal: ([^\n]*)", log)
    assert "Fatal" not in log, f"fatal model parameter: {fatal}"
