power_down: supply current with PD held high, clock running
.param vdd=1.98 range_b=0 rcell=200k supply_ramp=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include benches/include/frontend.sp

vpd pd_src 0 {vdd}
vrst rst_src 0 {vdd}
vstart start_src 0 pwl(0 0 20.6u 0 20.61u {vdd} 21.6u {vdd} 21.61u 0)
vrange range_src 0 0

.save i(vdd)

* The mean is taken well after the start so that the initial charge of the rails is out of it.
.control
set num_threads=1
tran 50n 100u 0 200n
meas tran idd_mean avg i(vdd) from=50u to=100u
let idd_na = -idd_mean * 1e9
echo "idd_na = $&idd_na"
.endc
.end
