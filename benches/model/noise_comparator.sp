noise_comparator: input-referred noise of the comparator just above its falling trip
.include @HEADER@
.include @NETLIST@

* supply and bench bias generator
vdd vdd 0 {vdd}
vbias_supply bias_vdd 0 {vdd}
ibias_ref bias_ref 0 200n
XMbias_ref bias_ref bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_out ibias bias_ref bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias vdd 0 ibias 0 vdd ib_ota ib_mirror ib_comp vt vp dump daesense_bias

* INT from a source, loaded by the integrator; the comparator against VT
vin int_src 0 dc 0.5 ac 1
rin int_src int 1k
xintegrator 0 int vp pre int_low daesense_integrator
rpre pre 0 1k
rint_low int_low 0 1k
xcomparator vdd 0 int vt cmp ib_comp 0 vdd daesense_comparator
ccmp cmp 0 5f
cw_int int 0 30f
cw_vt vt 0 20f

.control
set num_threads=1
set numdgt=8

* falling trip, swept down from above with the output high. Each analysis opens a new plot,
* so the levels are carried in control variables.
op
let reference = v(vt)
let top = reference + 0.03
let bottom = reference - 0.03
set reference = "$&reference"
dc vin $&top $&bottom -20u
meas dc trip_fall when v(cmp)=0.5*vdd fall=1
let level = trip_fall + 2m
echo "comparator_reference = $reference"
echo "comparator_trip_fall = $&trip_fall"
set level = "$&level"

* noise 2 mV above the trip, output high and settled
alter vin dc = $level
op
let first_stage = v(xcomparator.o1)
let second_stage = v(xcomparator.o2)
let output = v(cmp)
echo "comparator_first_stage = $&first_stage"
echo "comparator_second_stage = $&second_stage"
echo "comparator_output = $&output"
noise v(xcomparator.o1) vin dec 20 1 1g
setplot previous
write noise.raw frequency onoise_spectrum inoise_spectrum
.endc
.end
