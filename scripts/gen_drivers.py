#!/usr/bin/env python3
"""Types out spice/daesense_drivers.sp, a regular array of gates."""

from pathlib import Path

# layout/daesense_drivers.tcl draws the strip from copies of these lists. A change here must be
# made there too.

# controls forced low in power-down: NAND with pd_b, then an inverter
SELECTS = [f"sel_cell{index}" for index in range(4)]
FORCED_LOW = SELECTS + ["sel_ref", "po_int", "po_dump", "rev_int", "rev_hold", "pre", "rb"]
# controls forced high in power-down: NOR with pd, then an inverter
FORCED_HIGH = ["gate_low", "po_nin"]
# derived from the power-down pin or from another control
DERIVED = [(f"bl_low{index}", f"sel_cell{index}_b") for index in range(4)] + [("x_low", "pd"), ("int_low", "pd")]

NMOS = "sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42"
PMOS = "sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26"


def inverter(name, a, y):
    return [f"XMp_{name} {y} {a} vdd vdd {PMOS}", f"XMn_{name} {y} {a} vss vss {NMOS}"]


def nand(name, a, b, y):
    return [f"XMpa_{name} {y} {a} vdd vdd {PMOS}", f"XMpb_{name} {y} {b} vdd vdd {PMOS}",
            f"XMna_{name} {y} {a} {name}_n vss {NMOS}", f"XMnb_{name} {name}_n {b} vss vss {NMOS}"]


def nor(name, a, b, y):
    return [f"XMpa_{name} {name}_p {a} vdd vdd {PMOS}", f"XMpb_{name} {y} {b} {name}_p vdd {PMOS}",
            f"XMna_{name} {y} {a} vss vss {NMOS}", f"XMnb_{name} {y} {b} vss vss {NMOS}"]


def main():
    inputs = [f"{name}_in" for name in FORCED_LOW + FORCED_HIGH]
    outputs = []
    for name in FORCED_LOW + FORCED_HIGH + [name for name, _ in DERIVED] + ["pd"]:
        outputs += [name, f"{name}_b"] if name != "pd" else ["pd", "pd_b"]
    lines = ["* daesense drivers: logic to switch gates, safe state in power-down",
             "* Typed out by scripts/gen_drivers.py; edit the script, not this file.",
             f".subckt daesense_drivers vdd vss pd_in {' '.join(inputs)} {' '.join(outputs)}", ""]

    lines.append("* power-down pin")
    lines += inverter("pdb", "pd_in", "pd_b") + inverter("pd", "pd_b", "pd") + [""]

    # An input from the controller's rail can sit at mid-rail while that rail is off. The gate
    # device it drives is in series with one that pd holds off, so it never draws crowbar current.
    lines.append("* forced low in power-down")
    for name in FORCED_LOW:
        lines += nand(name, f"{name}_in", "pd_b", f"{name}_b") + inverter(name, f"{name}_b", name)
    lines.append("")
    lines.append("* forced high in power-down")
    for name in FORCED_HIGH:
        lines += nor(name, f"{name}_in", "pd", f"{name}_b") + inverter(name, f"{name}_b", name)
    lines.append("")
    lines.append("* derived")
    for name, source in DERIVED:
        lines += inverter(f"{name}_b", source, f"{name}_b") + inverter(name, f"{name}_b", name)
    lines += ["", ".ends daesense_drivers", ""]
    Path(__file__).resolve().parent.parent.joinpath("spice/daesense_drivers.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
