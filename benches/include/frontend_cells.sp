* whole front end as in frontend.sp, with the controller as the kit's cells (make build)
* The deck sets pd_src, rst_src, start_src and range_src, and .params vdd, range_b, rcell and
* supply_ramp (1 ramps both supplies up from 0 V over the first 10 us).
.include spice/daesense_bias.sp
.include spice/daesense_ota.sp
.include spice/daesense_clamp.sp
.include spice/daesense_reference.sp
.include spice/daesense_mirror.sp
.include spice/daesense_integrator.sp
.include spice/daesense_comparator.sp
.include spice/daesense_drivers.sp
.include build/logic/daesense_ctrl_cells.sp
.include spice/daesense_logic_cells.sp
.include spice/daesense_core.sp
.include spice/daesense.sp

* supply
vdd vdd_src 0 pwl(0 {vdd * (1 - supply_ramp)} 10u {vdd})
rvdd vdd_src vdd 1

* read bias, 50 mV behind 10 kOhm
vread vread_src 0 0.05
rvread vread_src vread 10k

* system bias generator, on its own supply so that IDD is the IP alone
vbias_supply bias_vdd 0 pwl(0 {vdd * (1 - supply_ramp)} 10u {vdd})
ibias_ref bias_ref 0 200n
XMbias_ref bias_ref bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_out ibias bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 MHz clock, rising at every whole microsecond, 10 ns edges behind 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 1u 10n 10n 490n 1u)
rclk clk_src clk 1k
rpd pd_src pd 1k
rrst rst_src rst_n 1k
rstart start_src start 1k
rrange range_src range_b 1k

* the cell on a 0.5 pF bitline
.model cell threshold_memristor
ncell bl 0 cell rread={rcell}
cbl bl 0 0.5p

xdut vdd 0 bl vread ibias clk rst_n pd start range_b
+ code0 code1 code2 code3 code4 code5 code6 code7 done over err daesense
