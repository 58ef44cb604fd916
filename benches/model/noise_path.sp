noise_path: current noise into INT while integrating the cell or de-integrating the reference
.include @HEADER@
.include @NETLIST@
.param rcell=@RCELL@ range_b=@RANGE_B@ integrate=@INTEGRATE@

* supply, read bias behind 10 kOhm, bench bias generator as in the front-end bench
vdd vdd 0 {vdd}
vread vread_src 0 dc 0.05 ac 1
rvread vread_src vread 10k
vbias_supply bias_vdd 0 {vdd}
ibias_ref bias_ref 0 200n
XMbias_ref bias_ref bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_out ibias bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* blocks of the signal path
xbias vdd 0 ibias 0 vdd ib_ota ib_mirror ib_comp vt vp dump daesense_bias
xota vdd 0 vread s g ib_ota daesense_ota
xclamp 0 g d bl rf s sel_cell sel_ref gate_low bl_low x_low daesense_clamp
xreference rf 0 daesense_reference
xmirror vdd 0 d int dump ib_mirror rb rb_b po_int po_int_b po_nin po_nin_b po_dump po_dump_b
+ rev_int rev_int_b rev_hold rev_hold_b daesense_mirror

* the cell on its bitline
.model cell threshold_memristor
ncell bl 0 cell rread={rcell}
cbl bl 0 0.5p

* wire loads as in the core
cw_s s 0 20f
cw_g g 0 10f
cw_d d 0 20f
cw_rf rf 0 30f
cw_bl bl 0 20f

* INT held 25 mV above the trip level; the current into it is read as a voltage on sense
eint int_src 0 vt 0 1
vint_offset int_src int_level 0.025
vsense int int_level 0
hsense sense 0 vsense 1

* phase controls through driver-like 1 kOhm
.param cell_on={integrate} ref_on={1 - integrate}
vsel_cell sel_cell_src 0 {cell_on * vdd}
rsel_cell sel_cell_src sel_cell 1k
vsel_ref sel_ref_src 0 {ref_on * vdd}
rsel_ref sel_ref_src sel_ref 1k
rgate_low gate_low 0 1k
rbl_low bl_low 0 1k
rx_low x_low 0 1k
vrb rb_src 0 {range_b * vdd}
rrb rb_src rb 1k
vrb_b rb_b_src 0 {(1 - range_b) * vdd}
rrb_b rb_b_src rb_b 1k
vpo_int po_int_src 0 {cell_on * vdd}
rpo_int po_int_src po_int 1k
vpo_int_b po_int_b_src 0 {ref_on * vdd}
rpo_int_b po_int_b_src po_int_b 1k
vpo_nin po_nin_src 0 {ref_on * vdd}
rpo_nin po_nin_src po_nin 1k
vpo_nin_b po_nin_b_src 0 {cell_on * vdd}
rpo_nin_b po_nin_b_src po_nin_b 1k
rpo_dump po_dump 0 1k
vpo_dump_b po_dump_b_src 0 {vdd}
rpo_dump_b po_dump_b_src po_dump_b 1k
vrev_int rev_int_src 0 {ref_on * vdd}
rrev_int rev_int_src rev_int 1k
vrev_int_b rev_int_b_src 0 {cell_on * vdd}
rrev_int_b rev_int_b_src rev_int_b 1k
vrev_hold rev_hold_src 0 {cell_on * vdd}
rrev_hold rev_hold_src rev_hold 1k
vrev_hold_b rev_hold_b_src 0 {ref_on * vdd}
rrev_hold_b rev_hold_b_src rev_hold_b 1k

.control
set num_threads=1
set numdgt=8
op
let current = i(vsense)
let bitline = v(bl)
let reference = v(rf)
let drain = v(d)
echo "path_current = $&current"
echo "path_bitline = $&bitline"
echo "path_reference_node = $&reference"
echo "path_drain = $&drain"
noise v(sense) vread dec 20 1 100meg
setplot previous
write noise.raw frequency onoise_spectrum
.endc
.end
