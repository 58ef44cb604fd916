* daesense_logic: conversion controller through d_cosim, with its rail header and output cells

.subckt daesense_logic vdd vss pd clk rst_n start range_b scan cell0 cell1 raddr0 raddr1 cmp
+ sel_cell0 sel_cell1 sel_cell2 sel_cell3 sel_ref gate_low po_int po_nin po_dump rev_int
+ rev_hold pre rb code0 code1 code2 code3 code4 code5 code6 code7 done over err

* Output cell, sized as the kit's inv_1 and run from the controller rail
.subckt daesense_logic_out in out vddl vss
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP1 mid in vddl vddl sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP2 out mid vddl vddl sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends daesense_logic_out

* Controller rail
* hvt header: 35 pA/um off at ff 70 C against 32 nA/um for pfet_01v8, so power-down stays in budget
XHEAD vddl pd vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.8 pF decoupling, placed over the cells, holds the rail through clock edges
XDECAP vddl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* Input bridges at 40 and 60 % of the supply
AIN [%vd(pd vss) %vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(range_b vss) %vd(scan vss)
+ %vd(cell0 vss) %vd(cell1 vss) %vd(raddr0 vss) %vd(raddr1 vss) %vd(cmp vss)]
+ [dpd dclk drst_n dstart drange_b dscan dcell0 dcell1 draddr0 draddr1 dcmp] daesense_logic_in
.model daesense_logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}

* Controller
ACTRL [dpd dclk drst_n dstart drange_b dscan dcell0 dcell1 draddr0 draddr1 dcmp]
+ [dsel_cell0 dsel_cell1 dsel_cell2 dsel_cell3 dsel_ref dgate_low dpo_int dpo_nin dpo_dump
+ drev_int drev_hold dpre drb dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 ddone
+ dover derr] daesense_ctrl_cosim
.model daesense_ctrl_cosim d_cosim simulation="$ROOT/build/logic/daesense_ctrl_cosim.so"

* Output bridges, 2 ns edges into the output cells
AOUT [dsel_cell0 dsel_cell1 dsel_cell2 dsel_cell3 dsel_ref dgate_low dpo_int dpo_nin dpo_dump
+ drev_int drev_hold dpre drb dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 ddone
+ dover derr]
+ [asel_cell0 asel_cell1 asel_cell2 asel_cell3 asel_ref agate_low apo_int apo_nin apo_dump
+ arev_int arev_hold apre arb acode0 acode1 acode2 acode3 acode4 acode5 acode6 acode7 adone
+ aover aerr] daesense_logic_dac
.model daesense_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n

* Output cells
XO_sel_cell0 asel_cell0 sel_cell0 vddl vss daesense_logic_out
XO_sel_cell1 asel_cell1 sel_cell1 vddl vss daesense_logic_out
XO_sel_cell2 asel_cell2 sel_cell2 vddl vss daesense_logic_out
XO_sel_cell3 asel_cell3 sel_cell3 vddl vss daesense_logic_out
XO_sel_ref asel_ref sel_ref vddl vss daesense_logic_out
XO_gate_low agate_low gate_low vddl vss daesense_logic_out
XO_po_int apo_int po_int vddl vss daesense_logic_out
XO_po_nin apo_nin po_nin vddl vss daesense_logic_out
XO_po_dump apo_dump po_dump vddl vss daesense_logic_out
XO_rev_int arev_int rev_int vddl vss daesense_logic_out
XO_rev_hold arev_hold rev_hold vddl vss daesense_logic_out
XO_pre apre pre vddl vss daesense_logic_out
XO_rb arb rb vddl vss daesense_logic_out
XO_code0 acode0 code0 vddl vss daesense_logic_out
XO_code1 acode1 code1 vddl vss daesense_logic_out
XO_code2 acode2 code2 vddl vss daesense_logic_out
XO_code3 acode3 code3 vddl vss daesense_logic_out
XO_code4 acode4 code4 vddl vss daesense_logic_out
XO_code5 acode5 code5 vddl vss daesense_logic_out
XO_code6 acode6 code6 vddl vss daesense_logic_out
XO_code7 acode7 code7 vddl vss daesense_logic_out
XO_done adone done vddl vss daesense_logic_out
XO_over aover over vddl vss daesense_logic_out
XO_err aerr err vddl vss daesense_logic_out

* Wiring to the drivers and the pins, about 100 um of met2 each
cw_sel_cell0 sel_cell0 vss 10f
cw_sel_cell1 sel_cell1 vss 10f
cw_sel_cell2 sel_cell2 vss 10f
cw_sel_cell3 sel_cell3 vss 10f
cw_sel_ref sel_ref vss 10f
cw_gate_low gate_low vss 10f
cw_po_int po_int vss 10f
cw_po_nin po_nin vss 10f
cw_po_dump po_dump vss 10f
cw_rev_int rev_int vss 10f
cw_rev_hold rev_hold vss 10f
cw_pre pre vss 10f
cw_rb rb vss 10f
cw_code0 code0 vss 10f
cw_code1 code1 vss 10f
cw_code2 code2 vss 10f
cw_code3 code3 vss 10f
cw_code4 code4 vss 10f
cw_code5 code5 vss 10f
cw_code6 code6 vss 10f
cw_code7 code7 vss 10f
cw_done done vss 10f
cw_over over vss 10f
cw_err err vss 10f

.ends daesense_logic
