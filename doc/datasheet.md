# daesense datasheet

daesense reads the resistance of one memristive cell of a compute-in-memory array and returns an
8-bit code proportional to the cell's conductance relative to an on-chip 60 kOhm res_xhigh_po
reference. It is built on SKY130 and runs from 1.62 to 1.98 V over 0 to 70 C.

The converter is a ratioed dual slope. A regulated-cascode clamp holds the bitline at 50 mV, well
below the cell's switching thresholds of +0.16 V and -0.15 V, and a range mirror carries the cell
current onto a 20 pF MIM integrator for 64 clocks. The same clamp and mirror then carry the
reference current off the integrator until a continuous-time comparator trips, and the controller
counts the clocks. Because both slopes pass through the same clamp, mirror branch and capacitor,
the clamp offset, the read voltage and the capacitor value cancel, and the code is

    CODE = 64 x k x Rref / Rcell,   k = 1 in range A, 10 in range B

| Range | RANGE_B | Cell | Ideal code at the ends (Rref = 60 kOhm) |
|---|---|---|---|
| A | 0 | 20 kOhm to 200 kOhm | 192 to 19.2 |
| B | 1 | 200 kOhm to 2 MOhm | 192 to 19.2 |

The code of a perfect converter is not an integer, and the specification counts a code as right
within 3% of reading plus 1 LSB. The tables below give the error beyond that 1 LSB as a share of
the reading, so a negative figure is a code within 1 LSB of the ideal. The ideal is taken with
the reference's simulated value at the same corner.

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and always-on supply |
| VSS | supply | 0 V | ground |
| BL | analog | 50 mV while the cell is read, VSS otherwise | cell bitline, 0.5 pF of array bitline assumed |
| VREAD | analog in | 50 mV | read bias, high impedance |
| IBIAS | analog in | 200 nA into an NMOS diode | bias current, opened in power-down |
| CLK | in | 0 to VDD, 1 MHz | conversion clock |
| RST_N | in | 0 to VDD | asynchronous reset, active low |
| PD | in | 0 to VDD | power-down, active high, also resets the controller |
| START | in | 0 to VDD | synchronous to CLK, starts a conversion |
| RANGE_B | in | 0 to VDD | synchronous to CLK, 0 for range A and 1 for range B |
| CODE[7:0] | out | 0 to VDD | result, valid while DONE is high |
| DONE | out | 0 to VDD | conversion finished |
| OVER | out | 0 to VDD | over range, CODE is 255 |
| ERR | out | 0 to VDD | the integrator did not park, CODE is 0 |

The inputs are CMOS levels of VDD. The cell never sees more than 0.12 V (the specification's
peak limit) over a conversion, its switching edges included.

## Conversion timing

The controller runs the phases below on the rising edges of CLK. The first rising edge that sees
START high starts PRECHARGE. PARK and DEINT stop on the comparator without waiting for a clock,
and both stop from the same direction at the same slope, so the comparator's offset and delay
cancel between them.

| Phase | Clocks | Clamp load | What happens |
|---|---|---|---|
| PRECHARGE | 64 | Rref | INT is precharged to VP and the mirrors settle |
| PARK | to the trip, at most 64 | Rref | the reference current brings INT down to the comparator's trip |
| SETTLE_CELL | 32 | cell | the clamp gate is held at VSS for the first clock, so BL rises under the loop |
| INTEGRATE | 64 | cell | the output branch charges INT with the cell current |
| SETTLE_REF | 16 | Rref | the mirrors settle on the reference current |
| DEINT | to the trip, at most 255 | Rref | the reference current discharges INT, counted in clocks |
| DONE | - | Rref | CODE is held and BL is at VSS |

The count is rounded to the nearest clock by a second sample on the falling edge. The fixed
phases take 176 clocks, PARK about as many clocks as INT needs to fall from VP to the trip, and
DEINT one clock per code step. An over-range read, the longest, takes about 500 clocks. A typical
read at 1 MHz, taken from one whole conversion:

<!-- sweep conversion begin: written by scripts/sweep.py -->
<!-- sweep conversion end -->

![One conversion, INT and BL](conversion.png)

The plot shows that conversion's INT and BL, with the windows where the output branch (INTEGRATE)
and the reversing output (PARK and DEINT) are on INT shaded. BL stays at VSS through power-down,
PRECHARGE and PARK, and sits at 50 mV only while the cell is on the clamp.

## Electrical characteristics

Each figure below comes from the last whole sign-off run of the front end. The transistor rows
simulate the six drawn blocks (ota, clamp, mirror, integrator, comparator and reference) from
their extracted layouts, with the bias and the drivers as schematic transistors and the
controller as RTL in d_cosim. The power-down row has the controller as the kit's cells behind its
header instead. The Source column says which applies, and "model" marks a figure of the Python
model.

<!-- sweep characteristics begin: written by scripts/sweep.py -->
<!-- sweep characteristics end -->

## Transfer and error curves

The model (`daesense/model.py`) follows one conversion term by term, with its parameters taken
from block simulations at each corner: the clamp's read bias and reference current, each path's
gain at several currents and INT levels, the capacitance, the comparator's trip, hysteresis and
delays, the charge that the phase edges put on INT, leakage and settling, and the mismatch spread
of the path gain. `make sweep` runs it over 256 log-spaced resistances a range, from 0.6 times
the low end of the range (so that OVER shows) to 8 times its high end (so that the smallest codes
and the zeros show). The transistor points are ten whole conversions a corner (20, 36, 63, 112
and 200 kOhm in range A, ten times those in range B).

![Code against resistance](transfer.png)

![Code error against resistance](code_error.png)

The error is a sawtooth because the code is an integer. Its peaks are the points where the ideal
code lies half a code from the nearest integer, and they grow towards the high end of a range,
where 1 LSB is the larger share of the reading.

<!-- sweep model begin: written by scripts/sweep.py -->
<!-- sweep model end -->

The ten transistor points of each corner, beside the model's codes:

<!-- sweep agreement begin: written by scripts/sweep.py -->
<!-- sweep agreement end -->

### Temperature and sheet corners of the reference

ngspice drops the temperature coefficient of res_xhigh_po, so no simulated code shows it. In
silicon, tc1 is -1.47e-3 - 5e-7 x Rs per kelvin (Rs the sheet resistance, 2000 +- 300 Ohm/sq),
about -2.6e-3/K at the high sheet corner, and the code follows Rref. The model gives the codes at
the low end of each range, where they are highest, with Rref from that law at 0, 27 and 70 C and
the low, typical and high sheet corners. The other parameters stay those of each sign-off
corner. The highest code must stay below 255, so that the top of a range never reads OVER.

<!-- sweep silicon begin: written by scripts/sweep.py -->
<!-- sweep silicon end -->

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the code
noise is an estimate from .noise, never a transient figure. The parameter bench takes .noise at
the operating point of each phase, at 2 MOhm in range B, where the signal is smallest. The cell
path's spectrum is weighted by the 64-clock integrate window and the reference path's by a
de-integrate window as long as the code. The comparator decides twice (the ends of PARK and
DEINT), each with its input-referred noise over its own bandwidth. res_xhigh_po and the cell model
are silent in .noise, so their 4kT/R is added by hand. The windows are taken as uncorrelated,
which counts in full the low-frequency noise that the ratio in fact cancels.

<!-- sweep noise begin: written by scripts/sweep.py -->
<!-- sweep noise end -->

## Power

The supply current is the mean over a conversion, from the START edge to DONE. The controller runs
as RTL in d_cosim there and draws nothing, so the logic's own current is not in it. In power-down
IBIAS is opened at the front end, the controller's rail is switched off by a pfet_01v8_hvt
header, and the drivers hold BL, the clamp's force node, the clamp gate and INT at VSS.

<!-- sweep power begin: written by scripts/sweep.py -->
<!-- sweep power end -->

## Area

Each drawn block is its own leaf cell in Magic. The assembly of the blocks is still a netlist
with estimated wire loads, so no figure covers the core as one cell yet, and the bias, the
drivers and the controller are not drawn.

<!-- sweep area begin: written by scripts/sweep.py -->
<!-- sweep area end -->

![Drawn blocks](layout.png)

From left to right: ota, clamp, reference, comparator, mirror and integrator (`make layout-png`).

## Using the front end

**Start-up.** Hold PD high while the supply and IBIAS come up. After PD and RST_N are both
released, the controller's reset is released two CLK edges later by flip-flops on the always-on
supply, so the controller's rail is up before its state machine runs.

**A read.** Set RANGE_B and raise START so that both are stable around a rising CLK edge. That
edge captures RANGE_B and clears DONE, OVER and ERR, so a code left from the last read is never
taken for the new one. RANGE_B may change on any later edge. Wait for DONE, then read CODE, OVER
and ERR. They hold until the next START.

| DONE | OVER | ERR | Meaning |
|---|---|---|---|
| 0 | - | - | conversion running |
| 1 | 0 | 0 | CODE is the reading |
| 1 | 1 | 0 | CODE is 255, the cell is below the range (read it in range A, or it is shorted) |
| 1 | 0 | 1 | CODE is 0, INT did not park (CMP was low when PARK started, or PARK did not trip in 64 clocks) |

Every conversion runs PRECHARGE and PARK, so the read after an over-range or an error read is
right, and no recovery step is needed.

**Choosing the range.** The two ranges meet at 200 kOhm, where range A reads about 19 and range
B about 192. An unknown cell is best read in range B first and read again in range A when OVER is
set. For example, a 150 kOhm cell reads OVER in range B and about 26 in range A, and a 47 kOhm cell
about 82 in range A. A code below about 19 in range A means the cell is above 200 kOhm and is
resolved better in range B.

**Smallest code.** PARK leaves INT at the comparator's falling trip, a hysteresis below its
rising trip, so a reading too small to lift INT past the rising trip never lifts CMP and reads 0,
as an open bitline does. The smallest code above 0 and the resistance from which a range reads 0
are in the model table above. No point of the specified ranges comes near them.

**Power-down and reset.** PD may be raised at any time, also in the middle of a conversion. It
resets the controller at once and puts the front end in its safe state (BL at VSS, every load
switch open). The next read after PD is released is right, because it starts from PRECHARGE.
RST_N resets the controller alone and leaves the analog blocks biased.

## Making this datasheet

`make sweep` (`scripts/sweep.py`) runs, each into its own folder under build/sweep/:

- `signoff sim benches/sweep.toml model_sweep --corner tt,ss,ff`, the parameter bench and the
  model sweep at each corner (benches/model_sweep.py),
- `signoff sim benches/sweep.toml model_agreement --corner tt,ss,ff`, the transistor points,
- `signoff sim benches/sweep.toml convert --corner tt --at range_b=0 --at rcell=47k`, the
  conversion of the waveform plot.

It then writes every table between the sweep markers and the plots conversion.png, transfer.png
and code_error.png. The characteristics, power and area tables come from the last whole runs,
`signoff run signoff/daesense.toml` and `signoff run signoff/daesense_core.toml`, which
`make sweep` does not start. After a new whole run, `python3 scripts/sweep.py --doc` writes the
tables and plots again from the runs in build/ without simulating. The script stops, and writes
nothing, when a run or a figure that it needs is missing or unreadable.
