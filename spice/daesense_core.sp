* daesense core: clamp loop, range mirror, integrator, comparator (the drawn part)
.subckt daesense_core vdd vss bl rf vread int vt vp dump cmp ib_ota ib_mirror ib_comp pd pd_b
+ sel_cell sel_cell_b sel_ref sel_ref_b gate_low gate_low_b bl_low bl_low_b x_low x_low_b
+ rb rb_b po_int po_int_b po_nin po_nin_b po_dump po_dump_b rev_int rev_int_b rev_hold rev_hold_b
+ pre pre_b int_low int_low_b

xota vdd vss vread s g ib_ota daesense_ota
xclamp vss g d bl rf s sel_cell sel_ref gate_low bl_low x_low daesense_clamp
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
cw_bl bl vss 20f
.ends daesense_core
