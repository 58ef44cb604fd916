clamp_loop: clamp loop gain of the drawn front end by bidirectional injection at the clamp gate
.param vdd=1.8 rcell=20k
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/bitline.sp

* supply, read bias and the system bias current, as in the convert bench
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vread vread_src 0 0.05
rvread vread_src vread 10k
vbias_supply bias_vdd 0 {vdd}
ibias_ref bias_ref 0 200n
XMbias_ref bias_ref bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_out ibias bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cell 0 read, its neighbours held low with 20 kOhm cells
.model memristor threshold_memristor
xbitline0 blf0 bls0 bl0 bench_bitline
xbitline1 blf1 bls1 bl1 bench_bitline
xbitline2 blf2 bls2 bl2 bench_bitline
xbitline3 blf3 bls3 bl3 bench_bitline
ncell0 bl0 0 memristor rread={rcell}
ncell1 bl1 0 memristor rread=20k
ncell2 bl2 0 memristor rread=20k
ncell3 bl3 0 memristor rread=20k

* Controller levels through 1 kOhm: cell 0 selected in range A, the mirror output on the dump
* and INT precharged, so that every node has its settling-phase operating point.
vhigh high 0 {vdd}
rsel_cell0 high sel_cell0_in 1k
rsel_cell1 sel_cell1_in 0 1k
rsel_cell2 sel_cell2_in 0 1k
rsel_cell3 sel_cell3_in 0 1k
rsel_ref sel_ref_in 0 1k
rpo_int po_int_in 0 1k
rpo_dump high po_dump_in 1k
rrev_int rev_int_in 0 1k
rrev_hold rev_hold_in 0 1k
rpre high pre_in 1k
rrb rb_in 0 1k
rgate_low gate_low_in 0 1k
rpo_nin po_nin_in 0 1k
rpd pd 0 1k
ccmp cmp 0 10f

* The loop is broken at the clamp gate: g is the amplifier's output with its wiring, g_gate the
* clamp device's gate alone (benches/macro_bench.py moves it to a port of its own).
xcore vdd 0 blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 vread ibias pd cmp
+ sel_cell0_in sel_cell1_in sel_cell2_in sel_cell3_in sel_ref_in po_int_in po_dump_in rev_int_in
+ rev_hold_in pre_in rb_in gate_low_in po_nin_in g g_gate daesense_core
vprobe g g_gate dc 0 ac 0
iprobe 0 g_gate dc 0 ac 0

.control
set num_threads=1
save v(g) v(g_gate) i(vprobe)

* voltage injection, then current injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 100meg

* Middlebrook's double injection, return ratio positive at low frequency
let tv=-ac1.v(g)/ac1.v(g_gate)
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
