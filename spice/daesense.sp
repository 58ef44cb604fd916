* daesense top: core, bias, reference, drivers and controller
.subckt daesense vdd vss blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 vread ibias clk rst_n pd start
+ range_b scan cell0 cell1 raddr0 raddr1 code0 code1 code2 code3 code4 code5 code6 code7 done over err

xbias vdd vss ibias pd_a pd_a_b ib_ota ib_mirror ib_comp vt vp dump daesense_bias
xreference rf vss daesense_reference

xcore vdd vss blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 rf vread int vt vp dump cmp
+ ib_ota ib_mirror ib_comp pd_a pd_a_b sel_cell0 sel_cell1 sel_cell2 sel_cell3 sel_ref gate_low
+ bl_low0 bl_low1 bl_low2 bl_low3 x_low
+ rb rb_b po_int po_int_b po_nin po_nin_b po_dump po_dump_b rev_int rev_int_b rev_hold rev_hold_b
+ pre pre_b int_low int_low_b daesense_core

xdrivers vdd vss pd l_sel_cell0 l_sel_cell1 l_sel_cell2 l_sel_cell3 l_sel_ref l_po_int l_po_dump
+ l_rev_int l_rev_hold l_pre l_rb l_gate_low l_po_nin
+ sel_cell0 sel_cell0_b sel_cell1 sel_cell1_b sel_cell2 sel_cell2_b sel_cell3 sel_cell3_b
+ sel_ref sel_ref_b po_int po_int_b po_dump po_dump_b rev_int rev_int_b
+ rev_hold rev_hold_b pre pre_b rb rb_b gate_low gate_low_b po_nin po_nin_b
+ bl_low0 bl_low0_b bl_low1 bl_low1_b bl_low2 bl_low2_b bl_low3 bl_low3_b
+ x_low x_low_b int_low int_low_b pd_a pd_a_b daesense_drivers

xlogic vdd vss pd clk rst_n start range_b scan cell0 cell1 raddr0 raddr1 cmp
+ l_sel_cell0 l_sel_cell1 l_sel_cell2 l_sel_cell3 l_sel_ref l_gate_low l_po_int l_po_nin
+ l_po_dump l_rev_int l_rev_hold l_pre l_rb code0 code1 code2 code3 code4 code5 code6 code7
+ done over err daesense_logic
.ends daesense
