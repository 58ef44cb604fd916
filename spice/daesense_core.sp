* daesense core: clamp loop, column switch bank, range mirror, integrator, comparator (the drawn part)
.subckt daesense_core vdd vss blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 rf vread int vt vp dump cmp
+ ib_ota ib_mirror ib_comp pd pd_b sel_cell0 sel_cell1 sel_cell2 sel_cell3 sel_ref gate_low
+ bl_low0 bl_low1 bl_low2 bl_low3 x_low
+ rb rb_b po_int po_int_b po_nin po_nin_b po_dump po_dump_b rev_int rev_int_b rev_hold rev_hold_b
+ pre pre_b int_low int_low_b

xota vdd vss vread s g ib_ota daesense_ota
xclamp vss g d x rf s sel_ref gate_low x_low daesense_clamp
xcolumn vss x s blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 sel_cell0 sel_cell1 sel_cell2 sel_cell3
+ bl_low0 bl_low1 bl_low2 bl_low3 daesense_column
xmirror vdd vss d int dump ib_mirror rb rb_b po_int po_int_b po_nin po_nin_b po_dump po_dump_b
+ rev_int rev_int_b rev_hold rev_hold_b daesense_mirror
xintegrator vss int vp pre int_low daesense_integrator
xcomparator vdd vss int vt cmp ib_comp pd pd_b daesense_comparator

* wire load estimates between the blocks
cw_s s vss 20f
cw_g g vss 10f
cw_d d vss 20f
cw_int int vss 30f
cw_vt vt vss 20f
cw_rf rf vss 30f
cw_x x vss 20f
cw_blf0 blf0 vss 10f
cw_bls0 bls0 vss 10f
cw_blf1 blf1 vss 10f
cw_bls1 bls1 vss 10f
cw_blf2 blf2 vss 10f
cw_bls2 bls2 vss 10f
cw_blf3 blf3 vss 10f
cw_bls3 bls3 vss 10f
.ends daesense_core
