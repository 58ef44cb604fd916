"""The gate-level Verilog to SPICE converter on small netlists with known answers, and the
controller's two SPICE views."""

import os
import re
from pathlib import Path

import pytest

from daesense.logic_spice import NetlistError, convert, logical_lines, main, read_subcircuits, with_junctions

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_cells"
NETLIST = (CASES / "netlist.v").read_text()
INTERFACES = (CASES / "interfaces.v").read_text()
KIT = (CASES / "kit.spice").read_text()


def converted(netlist=NETLIST, interfaces=INTERFACES, kit=KIT, always_on=("keeper",)):
    return convert(netlist, interfaces, kit, "top", always_on)


def subcircuit(text, name):
    return read_subcircuits(text)[name]


def test_instances_in_kit_port_order():
    ports, body = subcircuit(converted(), "top")
    assert ports == ["a", "clk", "rst_n", "y", "q0", "q1", "vpwr", "vpwr_on", "vgnd"]
    assert body == [
        "Xu1 a vgnd vgnd vpwr vpwr _0_ cell_inv",
        "Xu2 _0_ vgnd vgnd vpwr vpwr y cell_inv",
        "Xstate_0_ clk _0_ rst_n vgnd vgnd vpwr vpwr q0 cell_ff",
        "Xtie vgnd vgnd vpwr vpwr tie_hi tie_LO_open cell_tie",
        "Xhold clk tie_hi q1 vpwr_on vgnd keeper",
    ]


def test_always_on_module_keeps_its_own_rail_names():
    ports, body = subcircuit(converted(), "keeper")
    assert ports == ["clk", "d", "q", "vpwr", "vgnd"]
    assert body == ["X_1_ clk d d vgnd vgnd vpwr vpwr q cell_ff"]


def test_without_always_on_every_cell_shares_one_rail():
    ports, body = subcircuit(converted(always_on=()), "top")
    assert ports[-2:] == ["vpwr", "vgnd"]
    assert body[-1] == "Xhold clk tie_hi q1 vpwr vgnd keeper"


def test_used_cells_only_with_their_nested_cells():
    cells = read_subcircuits(converted())
    assert set(cells) == {"top", "keeper", "cell_inv", "cell_ff", "cell_tie", "cell_nested"}
    assert cells["cell_ff"][0] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_escaped_vector_port():
    # Yosys escapes a port named by a Verilog keyword, as the controller's cell[1:0]
    netlist = r"""module top(\cell , y);
  input [1:0] \cell ;
  wire [1:0] \cell ;
  output y;
  wire y;
  cell_inv u1 (
    .A(\cell [1]),
    .Y(y)
  );
endmodule
"""
    ports, body = subcircuit(convert(netlist, INTERFACES, KIT, "top"), "top")
    assert ports == ["cell0", "cell1", "y", "vpwr", "vgnd"]
    assert body == ["Xu1 cell1 vgnd vgnd vpwr vpwr y cell_inv"]


def logic_view(name):
    """Ports, output cells and wire loads of the daesense_logic subcircuit in one view."""
    lines = logical_lines((ROOT / "spice" / name).read_text())
    ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt daesense_logic "))
    cells = [line.split()[2] for line in lines if line.startswith("XO_")]
    loads = [line.split()[1] for line in lines if line.startswith("cw_")]
    return ports, cells, loads


def test_logic_views_share_their_ports():
    cosim_ports, cosim_cells, cosim_loads = logic_view("daesense_logic.sp")
    cells_ports, cells_cells, cells_loads = logic_view("daesense_logic_cells.sp")
    assert cosim_ports == cells_ports
    outputs = cosim_ports[cosim_ports.index("cmp") + 1:]
    assert cosim_cells == cells_cells == outputs
    assert cosim_loads == cells_loads == outputs


def test_cosim_wrapper_widths_match_the_bridges():
    lines = logical_lines((ROOT / "spice" / "daesense_logic.sp").read_text())
    control = next(line for line in lines if line.startswith("ACTRL"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", control)
    wrapper = (ROOT / "rtl" / "daesense_ctrl_cosim.v").read_text()
    assert f"input  wire [{len(inputs.split()) - 1}:0] in" in wrapper
    assert f"output wire [{len(outputs.split()) - 1}:0] out" in wrapper


def test_junction_geometry():
    nfet = "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    assert with_junctions(nfet) == nfet + " ad=0.1885 as=0.1885 pd=1.88 ps=1.88"
    pfet = "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
    assert with_junctions(pfet) == pfet + " ad=0.29 as=0.29 pd=2.58 ps=2.58"
    resistor = "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u"
    assert with_junctions(resistor) == resistor
    _, body = subcircuit(converted(), "cell_inv")
    assert all(" ad=" in line for line in body)


def test_kit_order_differs_from_liberty_order():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells = read_subcircuits(kit.read_text())
    assert cells["sky130_fd_sc_hd__dfrtp_1"][0] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cells["sky130_fd_sc_hd__conb_1"][0] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


@pytest.mark.parametrize(
    "netlist, message",
    [
        (NETLIST.rsplit("endmodule", 1)[0], "ends inside a module"),
        (NETLIST.replace("    .A(a)\n", ""), "input A is not connected"),
        (NETLIST.replace("cell_inv u2", "cell_nand u2"), "no such cell"),
        (NETLIST.replace("  wire _0_;\n", "  wire _0_;\n  assign y = a;\n"), "assign"),
        (NETLIST.replace(".D(_0_)", ".D(1'b0)"), "constant"),
        (NETLIST.replace(".CLK(clk),\n    .D(_0_)", ".CLK(clk),\n    .E(_0_)"), "no pin E"),
        (NETLIST.replace("  wire _0_;", "  wire _0_ ?"), "unexpected text"),
    ],
)
def test_garbled_netlist_fails(netlist, message):
    with pytest.raises(NetlistError, match=message):
        converted(netlist=netlist)


def test_ports_that_differ_between_kit_and_interfaces_fail():
    with pytest.raises(NetlistError, match="differ"):
        converted(kit=KIT.replace("+ Q\n", "+ QN\n"))


def test_garbled_kit_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        converted(kit=KIT.replace(".ends\n\n.subckt cell_nested", "\n.subckt cell_nested"))
    with pytest.raises(NetlistError, match="unexpected device"):
        converted(kit=KIT.replace("sky130_fd_pr__special_nfet_01v8", "ideal_switch"))


def test_missing_top_or_always_on_module_fails():
    with pytest.raises(NetlistError, match="not in the netlist"):
        convert(NETLIST, INTERFACES, KIT, "daesense_ctrl")
    with pytest.raises(NetlistError, match="always-on module"):
        converted(always_on=("release",))


def test_command_line(tmp_path):
    output = tmp_path / "top.sp"
    common = ["--interfaces", str(CASES / "interfaces.v"), "--kit", str(CASES / "kit.spice"), "--top", "top"]
    assert main([str(CASES / "netlist.v"), *common, "--always-on", "keeper", "-o", str(output)]) == 0
    assert output.read_text().startswith("* top on sky130_fd_sc_hd cells")
    missing = tmp_path / "missing.v"
    assert main([str(missing), *common, "-o", str(tmp_path / "other.sp")]) == 1
    assert not (tmp_path / "other.sp").exists()
