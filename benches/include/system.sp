* the front end's system: supply, read bias, bias current, clock, pins, four bitlines and cells
* The deck sets pd_src, rst_src, start_src, range_src, scan_src, cell0_src, cell1_src, raddr0_src
* and raddr1_src, and .params vdd, rcell0 to rcell3, supply_ramp (1 ramps both supplies up
* from 0 V over the first 10 us) and sense_open (1 breaks bitline 0's sense line at the array).
.include benches/include/bitline.sp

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
rscan scan_src scan 1k
rcell0 cell0_src cell0 1k
rcell1 cell1_src cell1 1k
rraddr0 raddr0_src raddr0 1k
rraddr1 raddr1_src raddr1 1k

* four bitlines, each with its cell at the far end
.model memristor threshold_memristor
xbitline0 blf0 bls0 bl0 bench_bitline rsense={sense_open ? 1e12 : 200}
xbitline1 blf1 bls1 bl1 bench_bitline
xbitline2 blf2 bls2 bl2 bench_bitline
xbitline3 blf3 bls3 bl3 bench_bitline
ncell0 bl0 0 memristor rread={rcell0}
ncell1 bl1 0 memristor rread={rcell1}
ncell2 bl2 0 memristor rread={rcell2}
ncell3 bl3 0 memristor rread={rcell3}

* The kit's res_xhigh_po turns its body resistance negative at large voltages, and with every
* switch open at zero supply the operating point found Rref's top at -1.66 V (ss). Its only real
* solution is VSS, through Rref itself.
.nodeset v(xdut.xcore.rf)=0

xdut vdd 0 blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 vread ibias clk rst_n pd start range_b scan
+ cell0 cell1 raddr0 raddr1 code0 code1 code2 code3 code4 code5 code6 code7 done over err daesense
