convert: one whole conversion of one cell of the column from power-down
.param vdd=1.8 range_b=0 rcell=47k cell=0 supply_ramp=0 sense_open=0 pd_pulse=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/frontend.sp

* the cell read holds rcell, its three neighbours 20 kOhm
.param rcell_read={rcell}
.param rcell0={cell == 0 ? rcell_read : 20e3} rcell1={cell == 1 ? rcell_read : 20e3}
.param rcell2={cell == 2 ? rcell_read : 20e3} rcell3={cell == 3 ? rcell_read : 20e3}

* Power-down until 5 us, reset until 10.6 us, START over the rising edge at 21 us. A pd_pulse
* (in us) adds 2 us of power-down there with RST_N high, and a second START 6 clocks later.
.param pulse_at={pd_pulse > 0 ? pd_pulse * 1e-6 : 2e-3}
.param restart_at={pd_pulse > 0 ? (floor(pd_pulse) + 6) * 1e-6 : 2.1e-3}
vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 {pulse_at} 0 {pulse_at + 10n} {vdd}
+ {pulse_at + 2u} {vdd} {pulse_at + 2.01u} 0)
vrst rst_src 0 pwl(0 0 10.6u 0 10.61u {vdd})
vstart start_src 0 pwl(0 0 20.6u 0 20.61u {vdd} 21.6u {vdd} 21.61u 0
+ {restart_at - 0.4u} 0 {restart_at - 0.39u} {vdd} {restart_at + 0.6u} {vdd} {restart_at + 0.61u} 0)
vrange range_src 0 {range_b * vdd}

* a single read of the cell, its own register shown
.param cell_bit0={cell - 2 * floor(cell / 2)} cell_bit1={floor(cell / 2)}
vscan scan_src 0 0
vcell0 cell0_src 0 {cell_bit0 * vdd}
vcell1 cell1_src 0 {cell_bit1 * vdd}
vraddr0 raddr0_src 0 {cell_bit0 * vdd}
vraddr1 raddr1_src 0 {cell_bit1 * vdd}

* a copy of the reference resistor held at the read bias gives the ideal code
xreference_copy rf_copy 0 daesense_reference
vrf_copy rf_copy 0 0.05

* The run stops about 1.6 us after DONE rises, seen through a slow observer. DONE is high
* before the START that counts, so the observer looks only from a clock after it.
.param observe_from={pd_pulse > 0 ? restart_at + 1e-6 : 22e-6}
bobserve done_norm 0 v=u(time - {observe_from}) * v(done) / {vdd}
robserve done_norm done_slow 1meg
cobserve done_slow 0 1p

.save v(bl0) v(bl1) v(bl2) v(bl3) i(vdd) v(xdut.xcore.int) v(xdut.cmp) v(xdut.xcore.po_int) v(xdut.xcore.rev_int) i(vrf_copy)
.save v(start) v(done_slow) v(done) v(over) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
set num_threads=1
stop when v(done_slow) gt 0.8
tran 20n 1000u 0 100n
write convert.raw
.endc
.end
