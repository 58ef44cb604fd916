settle: cell path current into INT over INTEGRATE against its operating point, on the drawn front end
.param vdd=1.8 range_b=1 rcell=2meg
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/bitline.sp

* supply, read bias and system bias, as in the convert bench
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vread vread_src 0 0.05
rvread vread_src vread 10k
vbias_supply bias_vdd 0 {vdd}
ibias_ref bias_ref 0 200n
XMbias_ref bias_ref bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_out ibias bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bitlines, cell 0 read and its neighbours 20 kOhm
.model memristor threshold_memristor
xbitline0 blf0 bls0 bl0 bench_bitline
xbitline1 blf1 bls1 bl1 bench_bitline
xbitline2 blf2 bls2 bl2 bench_bitline
xbitline3 blf3 bls3 bl3 bench_bitline
ncell0 bl0 0 memristor rread={rcell}
ncell1 bl1 0 memristor rread=20k
ncell2 bl2 0 memristor rread=20k
ncell3 bl3 0 memristor rread=20k

* INT held 25 mV above the trip reference, the middle of a 2 MOhm integration in range B
ehold int_trip 0 vt 0 1
vhold int int_trip dc 0.025

* Controller outputs with the output cells' 2 ns edges through 1 kOhm. The transient runs the
* controller's phases from the reference to the end of INTEGRATE: Rref on the clamp until 10 us,
* SETTLE_CELL for 32 clocks with the clamp gate low for the first, then INTEGRATE for 64. The
* dc value of each source is its level in INTEGRATE with the reversing gate tracking, for the
* operating point that the model's path gain comes from.
.param hi={vdd}
vl_sel_ref l_sel_ref_s 0 dc 0 pwl(0 {hi} 10u {hi} 10.002u 0)
vl_sel_cell l_sel_cell_s 0 dc {hi} pwl(0 0 10u 0 10.002u {hi})
vl_gate_low l_gate_low_s 0 dc 0 pwl(0 0 10u 0 10.002u {hi} 11u {hi} 11.002u 0)
vl_po_nin l_po_nin_s 0 dc 0 pwl(0 {hi} 10u {hi} 10.002u 0)
vl_po_dump l_po_dump_s 0 dc 0 pwl(0 0 10u 0 10.002u {hi} 42u {hi} 42.002u 0)
vl_po_int l_po_int_s 0 dc {hi} pwl(0 0 42u 0 42.002u {hi})
vl_rev_hold l_rev_hold_s 0 dc 0 pwl(0 0 10u 0 10.002u {hi})
vl_rev_int l_rev_int_s 0 dc 0
vl_pre l_pre_s 0 dc 0
vl_rb l_rb_s 0 dc {range_b * vdd}
vl_pd l_pd_s 0 dc 0
vl_off l_off 0 dc 0
rl_sel_ref l_sel_ref_s l_sel_ref 1k
rl_sel_cell l_sel_cell_s l_sel_cell 1k
rl_gate_low l_gate_low_s l_gate_low 1k
rl_po_nin l_po_nin_s l_po_nin 1k
rl_po_dump l_po_dump_s l_po_dump 1k
rl_po_int l_po_int_s l_po_int 1k
rl_rev_hold l_rev_hold_s l_rev_hold 1k
rl_rev_int l_rev_int_s l_rev_int 1k
rl_pre l_pre_s l_pre 1k
rl_rb l_rb_s l_rb 1k
rl_pd l_pd_s l_pd 1k

* INT and VT are brought out of the macro by benches/macro_bench.py, so that INT can be held.
xcore vdd 0 blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 vread ibias l_pd cmp
+ l_sel_cell l_off l_off l_off l_sel_ref l_po_int l_po_dump l_rev_int
+ l_rev_hold l_pre l_rb l_gate_low l_po_nin int vt daesense_core
.nodeset v(xcore.rf)=0
ccmp cmp 0 10f

.save i(vhold)

* The mean over INTEGRATE leaves out its first and last clock, whose steering edges the model
* counts as edge charge.
.control
set num_threads=1
op
let static_amps = i(vhold)
set static = "$&static_amps"
tran 10n 106u 0 200n
meas tran integrate_amps avg i(vhold) from=43u to=105u
let static_amps = $static
let settle_error_pct = 100 * (integrate_amps / static_amps - 1)
let static_na = static_amps * 1e9
echo "static_na = $&static_na"
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
