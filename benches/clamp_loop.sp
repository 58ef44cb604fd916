clamp_loop: clamp loop gain by bidirectional injection at the clamp gate
.param vdd=1.8 rcell=20k
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/daesense_ota.sp
.include spice/daesense_clamp.sp
.include spice/daesense_column.sp
.include spice/daesense_reference.sp
.include spice/daesense_mirror.sp
.include benches/include/bitline.sp

* supply, read bias, amplifier bias
vdd vdd 0 {vdd}
vread vread_src 0 0.05
rread vread_src vread 100k
iota ib_ota 0 100n

* loop broken between amplifier output and clamp gate
xota vdd 0 vread s out ib_ota daesense_ota
vprobe out g dc 0 ac 0
iprobe 0 g dc 0 ac 0

* cell 0 selected through the column, its neighbours held low with 20 kOhm cells
xclamp 0 g d x rf s sel_ref gate_low x_low daesense_clamp
xcolumn 0 x s blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 sel_cell0 sel_cell1 sel_cell2 sel_cell3
+ bl_low0 bl_low1 bl_low2 bl_low3 daesense_column
xreference rf 0 daesense_reference
xbitline0 blf0 bls0 bl0 bench_bitline
xbitline1 blf1 bls1 bl1 bench_bitline
xbitline2 blf2 bls2 bl2 bench_bitline
xbitline3 blf3 bls3 bl3 bench_bitline
rcell0 bl0 0 {rcell}
rcell1 bl1 0 20k
rcell2 bl2 0 20k
rcell3 bl3 0 20k

* wire load estimates between the blocks, as in the core
cw_s s 0 20f
cw_g g 0 10f
cw_d d 0 20f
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

* range mirror in range A, output steered to the dump
xmirror vdd 0 d int dump ib_mirror rb rb_b po_int po_int_b po_nin po_nin_b
+ po_dump po_dump_b rev_int rev_int_b rev_hold rev_hold_b daesense_mirror
imirror ib_mirror 0 100n
vint int 0 0.4
vdump dump 0 0.4

* control levels through driver-like source impedance
vhigh high 0 {vdd}
rsel_cell0 high sel_cell0 1k
rsel_cell1 sel_cell1 0 1k
rsel_cell2 sel_cell2 0 1k
rsel_cell3 sel_cell3 0 1k
rsel_ref sel_ref 0 1k
rgate_low gate_low 0 1k
rbl_low0 bl_low0 0 1k
rbl_low1 high bl_low1 1k
rbl_low2 high bl_low2 1k
rbl_low3 high bl_low3 1k
rx_low x_low 0 1k
rrb rb 0 1k
rrb_b high rb_b 1k
rpo_int po_int 0 1k
rpo_int_b high po_int_b 1k
rpo_nin po_nin 0 1k
rpo_nin_b high po_nin_b 1k
rpo_dump high po_dump 1k
rpo_dump_b po_dump_b 0 1k
rrev_int rev_int 0 1k
rrev_int_b high rev_int_b 1k
rrev_hold rev_hold 0 1k
rrev_hold_b high rev_hold_b 1k

.control
set num_threads=1
save v(out) v(g) i(vprobe)

* voltage injection, then current injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 100meg

* Middlebrook's double injection, return ratio positive at low frequency
let tv=-ac1.v(out)/ac1.v(g)
let ti=-i(vprobe)/(i(vprobe)+1)
let loop=(tv*ti-1)/(tv+ti+2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)

* measure lines are sent to /dev/null, since every printed name = value is read as a figure
meas ac ugb when loop_db=0 fall=1 > /dev/null
meas ac phase_ugb find loop_deg at=ugb > /dev/null

* both lines fail with an error when no crossing was found
let pm=180+phase_ugb
let ugb_found=ugb
if ugb_found > 0
  echo "pm_deg = $&pm"
  echo "ugb_hz = $&ugb_found"
end
.endc
.end
