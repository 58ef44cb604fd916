* daesense blocks wired as in the core, without the core netlist, for the parameter benches
* The deck that includes this file drives the logic-side nets l_* and sets .params vdd, rcell.

* array bitlines, as in the convert bench (the path is relative to this file)
.include ../include/bitline.sp

* supply and read bias, as in the convert bench
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vread vread_src 0 0.05
rvread vread_src vread 10k

* system bias current, 200 nA from the bench's own PMOS mirror
vbias_supply bias_vdd 0 {vdd}
ibias_ref bias_ref 0 200n
XMbias_ref bias_ref bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_out ibias bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pin low behind 1 kOhm
vpd pd_src 0 0
rpd pd_src pd_pin 1k

* cell 0 is the one read; the selects of its neighbours stay low
vl_sel_cell1 l_sel_cell1 0 0
vl_sel_cell2 l_sel_cell2 0 0
vl_sel_cell3 l_sel_cell3 0 0

xdrivers vdd 0 pd_pin l_sel_cell l_sel_cell1 l_sel_cell2 l_sel_cell3 l_sel_ref l_po_int l_po_dump
+ l_rev_int l_rev_hold l_pre l_rb l_gate_low l_po_nin
+ sel_cell0 sel_cell0_b sel_cell1 sel_cell1_b sel_cell2 sel_cell2_b sel_cell3 sel_cell3_b
+ sel_ref sel_ref_b po_int po_int_b po_dump po_dump_b rev_int rev_int_b
+ rev_hold rev_hold_b pre pre_b rb rb_b gate_low gate_low_b po_nin po_nin_b
+ bl_low0 bl_low0_b bl_low1 bl_low1_b bl_low2 bl_low2_b bl_low3 bl_low3_b
+ x_low x_low_b int_low int_low_b pd pd_b daesense_drivers

xbias vdd 0 ibias pd pd_b ib_ota ib_mirror ib_comp vt vp dump daesense_bias
xota vdd 0 vread s g ib_ota daesense_ota
* the clamp's current is read at its drain
vd_probe d d_clamp 0
xclamp 0 g d_clamp x rf s sel_ref gate_low x_low daesense_clamp

* The column hangs on x behind a probe, so the current of its open switches can be read beside
* the cell's.
vx_probe x x_column 0
xcolumn 0 x_column s blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 sel_cell0 sel_cell1 sel_cell2 sel_cell3
+ bl_low0 bl_low1 bl_low2 bl_low3 daesense_column

* reference and cells, the read one and the reference each behind a zero-volt probe
xreference rf_load 0 daesense_reference
vrf_probe rf rf_load 0
.model memristor threshold_memristor
xbitline0 blf0 bls0 bl0 bench_bitline
xbitline1 blf1 bls1 bl1 bench_bitline
xbitline2 blf2 bls2 bl2 bench_bitline
xbitline3 blf3 bls3 bl3 bench_bitline
ncell0 bl0_cell 0 memristor rread={rcell}
vbl_probe bl0 bl0_cell 0
ncell1 bl1 0 memristor rread=20k
ncell2 bl2 0 memristor rread=20k
ncell3 bl3 0 memristor rread=20k

* The dump reaches the mirror through a probe, so the reversing output's current can be read
* while it sinks from the dump.
xmirror vdd 0 d int dump_mirror ib_mirror rb rb_b po_int po_int_b po_nin po_nin_b po_dump po_dump_b
+ rev_int rev_int_b rev_hold rev_hold_b daesense_mirror
vdump_probe dump dump_mirror 0

xintegrator 0 int vp pre int_low daesense_integrator
xcomparator vdd 0 int vt cmp ib_comp pd pd_b daesense_comparator

* comparator load: the controller's input bridge and 100 um of wire
ccmp cmp 0 10f

* wire load estimates between the blocks, as in the core
cw_s s 0 20f
cw_g g 0 10f
cw_d d 0 20f
cw_int int 0 30f
cw_vt vt 0 20f
cw_rf rf 0 30f
cw_x x 0 20f
cw_blf0 blf0 0 10f
cw_bls0 bls0 0 10f
cw_blf1 blf1 0 10f
cw_bls1 bls1 0 10f
cw_blf2 blf2 0 10f
cw_bls2 bls2 0 10f
cw_blf3 blf3 0 10f
cw_bls3 bls3 0 10f

* logic-side wires, as in the controller view
cw_l_sel_cell l_sel_cell 0 10f
cw_l_sel_ref l_sel_ref 0 10f
cw_l_po_int l_po_int 0 10f
cw_l_po_dump l_po_dump 0 10f
cw_l_rev_int l_rev_int 0 10f
cw_l_rev_hold l_rev_hold 0 10f
cw_l_pre l_pre 0 10f
cw_l_rb l_rb 0 10f
cw_l_gate_low l_gate_low 0 10f
cw_l_po_nin l_po_nin 0 10f
