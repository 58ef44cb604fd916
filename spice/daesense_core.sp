* daesense_core: the analog front end as drawn, blocks joined by the macro's straps
.subckt daesense_core vdd vss blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 vread ibias pd cmp
+ sel_cell0_in sel_cell1_in sel_cell2_in sel_cell3_in sel_ref_in po_int_in po_dump_in rev_int_in
+ rev_hold_in pre_in rb_in gate_low_in po_nin_in

xbias vdd vss ibias pd_a pd_a_b ib_ota ib_mirror ib_comp vt vp dump daesense_bias
xreference rf vss daesense_reference
xota vdd vss vread s g ib_ota daesense_ota
xclamp vss g d x rf s sel_ref gate_low x_low daesense_clamp
xcolumn vss x s blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 sel_cell0 sel_cell1 sel_cell2 sel_cell3
+ bl_low0 bl_low1 bl_low2 bl_low3 daesense_column
xmirror vdd vss d int dump ib_mirror rb rb_b po_int po_int_b po_nin po_nin_b po_dump po_dump_b
+ rev_int rev_int_b rev_hold rev_hold_b daesense_mirror
xintegrator vss int vp pre int_low daesense_integrator
xcomparator vdd vss int vt cmp ib_comp pd_a pd_a_b daesense_comparator

xdrivers vdd vss pd sel_cell0_in sel_cell1_in sel_cell2_in sel_cell3_in sel_ref_in po_int_in
+ po_dump_in rev_int_in rev_hold_in pre_in rb_in gate_low_in po_nin_in
+ sel_cell0 sel_cell0_b sel_cell1 sel_cell1_b sel_cell2 sel_cell2_b sel_cell3 sel_cell3_b
+ sel_ref sel_ref_b po_int po_int_b po_dump po_dump_b rev_int rev_int_b
+ rev_hold rev_hold_b pre pre_b rb rb_b gate_low gate_low_b po_nin po_nin_b
+ bl_low0 bl_low0_b bl_low1 bl_low1_b bl_low2 bl_low2_b bl_low3 bl_low3_b
+ x_low x_low_b int_low int_low_b pd_a pd_a_b daesense_drivers
.ends daesense_core
