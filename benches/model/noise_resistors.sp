noise_resistors: do the reference resistor and the cell model make thermal noise in .noise
.include @HEADER@
.include @NETLIST@
.param rcell=@RCELL@

* each driven near its read point from a current source
xreference rf 0 daesense_reference
iref 0 rf dc 0.833u ac 1
.model cell threshold_memristor
ncell bl 0 cell rread={rcell}
icell 0 bl dc {0.05 / rcell} ac 1

.control
set num_threads=1
set numdgt=8
op
let reference_volts = v(rf)
let cell_volts = v(bl)
echo "reference_volts = $&reference_volts"
echo "cell_volts = $&cell_volts"
noise v(rf) iref lin 3 1k 3k
setplot previous
write reference.raw frequency onoise_spectrum
noise v(bl) icell lin 3 1k 3k
setplot previous
write cell.raw frequency onoise_spectrum
.endc
.end
