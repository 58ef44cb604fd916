"""Inner nets of the extracted macro brought out to ports, and the macro bench's deck."""

import importlib.util

import pytest

from daesense import ROOT
from daesense.netlist import NetlistError, bring_out
from daesense.parameters import ParameterError

SPEC = importlib.util.spec_from_file_location("macro_bench", ROOT / "benches" / "macro_bench.py")
macro_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(macro_bench)

EXTRACTED = """* daesense_core, extracted by Magic
.subckt daesense_core vdd vss d
X0 d g x vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X1 g xota_bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=4
X2 g gate_low vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X3 int vss sky130_fd_pr__cap_mim_m3_1 l=29 w=29
Cw0 g vss 1.2e-15
Cw1 int d 3.0e-17
.ends daesense_core
.subckt other a b
R1 a b 1k
.ends other
"""


def header_and_body(text, name="daesense_core"):
    start = text.index(f".subckt {name}")
    end = text.index(".ends", start)
    lines = text[start:end].splitlines()
    return lines[0].split(), lines[1:]


def test_inner_nets_become_ports_in_order():
    ports, body = header_and_body(bring_out(EXTRACTED, "daesense_core", ["int", "xota_bias"]))
    assert ports[2:] == ["vdd", "vss", "d", "int", "xota_bias"]
    assert "Cw1 int d 3.0e-17" in body


def test_gate_moves_only_mos_gates():
    text = bring_out(EXTRACTED, "daesense_core", [], {"g": "g_gate"})
    ports, body = header_and_body(text)
    assert ports[-2:] == ["g", "g_gate"]
    assert body[0].split()[:5] == ["X0", "d", "g_gate", "x", "vss"]
    # the amplifier's drain, the pull-down's drain and the wiring stay on g
    assert body[1].split()[1] == "g" and body[1].split()[2] == "xota_bias"
    assert body[2].split()[1:3] == ["g", "gate_low"]
    assert "Cw0 g vss 1.2e-15" in body


def test_continuation_lines_are_joined():
    _, body = header_and_body(bring_out(EXTRACTED, "daesense_core", ["int"]))
    assert "as=0.29 ps=2.58 w=1 l=4" in body[1]
    assert not any(line.startswith("+") for line in body)


def test_other_subcircuits_are_kept():
    assert ".subckt other a b\nR1 a b 1k\n.ends other" in bring_out(EXTRACTED, "daesense_core", ["int"])


def test_unknown_net_fails():
    with pytest.raises(NetlistError, match="no net intt"):
        bring_out(EXTRACTED, "daesense_core", ["intt"])


def test_port_already_out_fails():
    with pytest.raises(NetlistError, match="already a port"):
        bring_out(EXTRACTED, "daesense_core", ["d"])


def test_gate_on_net_without_gates_fails():
    with pytest.raises(NetlistError, match="no MOS gate"):
        bring_out(EXTRACTED, "daesense_core", [], {"int": "int_gate"})


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit daesense_core"):
        bring_out(".subckt other a b\n.ends other\n", "daesense_core", ["int"])


def test_schematic_macro_fails():
    schematic = ".subckt daesense_core vdd vss\nxota vdd vss vread s g ib daesense_ota\n.ends daesense_core\n"
    with pytest.raises(NetlistError, match="not a flat extraction"):
        bring_out(schematic, "daesense_core", ["g"])


DECK = """clamp_loop: test deck
.param vdd=1.8 rcell=20k
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/bitline.sp
.include spice/daesense_core.sp
rcell0 bl0 0 {rcell}
.end
"""


def test_deck_takes_header_netlist_and_values(tmp_path):
    text = macro_bench.build_deck(DECK, tmp_path / "header.spice", tmp_path / "macro.spice", {"rcell": "2meg"}, "deck")
    lines = text.splitlines()
    assert lines[1] == ".param rcell=2meg"
    assert lines[2] == f".include {tmp_path / 'header.spice'}"
    assert lines[3] == f".include {tmp_path / 'macro.spice'}"
    assert lines[4] == f".include {ROOT}/benches/include/bitline.sp"
    assert not any("spice/daesense_core.sp" in line for line in lines)


def test_deck_value_without_parameter_fails(tmp_path):
    with pytest.raises(ParameterError, match="no range_b"):
        macro_bench.build_deck(DECK, tmp_path / "h", tmp_path / "n", {"range_b": "1"}, "deck")


def test_deck_without_lib_line_fails(tmp_path):
    with pytest.raises(ParameterError, match="one .lib line"):
        macro_bench.build_deck(DECK.replace(".lib", "* lib"), tmp_path / "h", tmp_path / "n", {}, "deck")


def test_row_values_leave_out_the_standard_names():
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_RCELL": "20k", "SIGNOFF_DIR": "/x",
                   "SIGNOFF_RANGE_B": "1", "HOME": "/root"}
    assert macro_bench.row_values(environment) == {"rcell": "20k", "range_b": "1"}
