scan: one scan of the four cells of the column from power-down
.param vdd=1.8 range_b=1 rcell0=2meg rcell1=20k rcell2=1000meg rcell3=200k supply_ramp=0 sense_open=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/frontend.sp

* Power-down until 5 us, reset until 10.6 us, START with SCAN over the rising edge at 21 us
vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vrst rst_src 0 pwl(0 0 10.6u 0 10.61u {vdd})
vstart start_src 0 pwl(0 0 20.6u 0 20.61u {vdd} 21.6u {vdd} 21.61u 0)
vrange range_src 0 {range_b * vdd}
vscan scan_src 0 pwl(0 0 20.6u 0 20.61u {vdd} 21.6u {vdd} 21.61u 0)
vcell0 cell0_src 0 0
vcell1 cell1_src 0 0

* RADDR counts 0 to 3 all run long, a step every microsecond, 250 ns after each clock edge
vraddr0 raddr0_src 0 pulse(0 {vdd} 1.25u 10n 10n 0.99u 2u)
vraddr1 raddr1_src 0 pulse(0 {vdd} 2.25u 10n 10n 1.99u 4u)

* a copy of the reference resistor held at the read bias gives the ideal codes
xreference_copy rf_copy 0 daesense_reference
vrf_copy rf_copy 0 0.05

* The run stops about 10 us after DONE rises, so that RADDR shows every register twice. DONE is
* high before the START, so the observer looks only from a clock after it.
bobserve done_norm 0 v=u(time - 22e-6) * v(done) / {vdd}
robserve done_norm done_slow 1meg
cobserve done_slow 0 6p

.save v(bl0) v(bl1) v(bl2) v(bl3) v(xdut.xcore.sel_cell0) v(xdut.xcore.sel_cell1) v(xdut.xcore.sel_cell2) v(xdut.xcore.sel_cell3)
.save i(vrf_copy) v(start) v(done_slow) v(done) v(over) v(err) v(raddr0) v(raddr1)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
set num_threads=1
stop when v(done_slow) gt 0.8
tran 20n 2400u 0 100n
write scan.raw
.endc
.end
