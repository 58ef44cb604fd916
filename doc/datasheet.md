# daesense datasheet

daesense reads the resistance of one memristive cell of a compute-in-memory array and returns an
8-bit code proportional to the cell's conductance relative to an on-chip 60 kOhm res_xhigh_po
reference. It is built on SKY130 and runs from 1.62 to 1.98 V over 0 to 70 C. One front end
serves a column of four cells, each on its own bitline, which it reads one at a time or in one
scan.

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
| BLF0 to BLF3 | analog | 50 mV while cell i is read, VSS otherwise | force line of bitline i; 200 Ohm and 0.5 pF of array bitline assumed |
| BLS0 to BLS3 | analog | as BLF_i | sense line of bitline i, joined to BLF_i at the far end of the bitline |
| VREAD | analog in | 50 mV | read bias, high impedance |
| IBIAS | analog in | 200 nA into an NMOS diode | bias current, opened in power-down |
| CLK | in | 0 to VDD, 1 MHz | conversion clock |
| RST_N | in | 0 to VDD | asynchronous reset, active low |
| PD | in | 0 to VDD | power-down, active high, also resets the controller |
| START | in | 0 to VDD | synchronous to CLK, starts a read while DONE is high |
| RANGE_B | in | 0 to VDD | synchronous to CLK, 0 for range A and 1 for range B, taken with START |
| SCAN | in | 0 to VDD | synchronous to CLK, taken with START: 1 reads cells 0 to 3 in turn |
| CELL[1:0] | in | 0 to VDD | synchronous to CLK, taken with START: the cell of a single read |
| RADDR[1:0] | in | 0 to VDD | any time: the result register shown on CODE, OVER and ERR |
| CODE[7:0] | out | 0 to VDD | code of the register that RADDR selects |
| DONE | out | 0 to VDD | high while PD is low and no read runs |
| OVER | out | 0 to VDD | over range, CODE is 255 (with ERR: unconverted) |
| ERR | out | 0 to VDD | the integrator did not park, CODE is 0 (with OVER: unconverted) |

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
DEINT one clock per code step. An over-range read is the longest, because DEINT then runs its
full 255 clocks. The table and the plot below show a typical read at 1 MHz from one whole
conversion. Both predate the drawn macro, because they come from a run of the drawn blocks joined
by a netlist with the bias and drivers as schematic, and they have not been made again on the
macro.

<!-- sweep conversion begin: written by scripts/sweep.py -->

Written by scripts/sweep.py from `signoff sim benches/sweep.toml convert --corner tt --at range_b=0 --at rcell=47k -j 1 --out build/sweep/convert` of commit 83e484f, finished 2026-12-25 03:34. Source: extracted core, schematic bias and drivers.

| Figure | Value | Unit |
|---|---|---|
| Conversion time, START edge to DONE | 294.0 | us |
| Code (ideal) | 82 (81.69) | |
| Code error beyond 1 LSB | -0.84 | % of reading |
| Peak cell voltage, START to DONE | 53.7 | mV |
| OVER, ERR | 0, 0 | |

<!-- sweep conversion end -->

![One conversion, INT and BL](conversion.png)

The plot shows that conversion's INT and BL, with the windows where the output branch (INTEGRATE)
and the reversing output (PARK and DEINT) are on INT shaded. BL stays at VSS through power-down,
PRECHARGE and PARK, and sits at 50 mV only while the cell is on the clamp.

## Electrical characteristics

Each figure below comes from the last whole sign-off run of the front end, the clean-clone CI run of
commit e633b00, whose rows the README's Results list. The transistor rows simulate the extraction
of the drawn macro, daesense_core, with the controller as RTL in d_cosim (extracted front end).
The power-down row has the controller as the routed kit cells that the stock flow writes, behind
its header, instead. The mismatch rows simulate the mirror's own extraction and the phase margin
rows the clamp loop on the macro's extraction (extracted). "model" marks a figure of the Python
model.

<!-- sweep characteristics begin: written by scripts/sweep.py -->

Written by scripts/sweep.py from build/signoff/daesense/spec/values.csv of `signoff run signoff/daesense.toml` (2026-12-25 15:52). Min and max are taken over the corners tt, ss and ff, typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Code error beyond 1 LSB | range A, 20 kOhm | -0.521 | -0.506 | -0.331 | % of reading | at most 3 | extracted front end |
| Code error beyond 1 LSB | range A, 63 kOhm | -1.55 | -1.55 | -1.32 | % of reading | at most 3 | extracted front end |
| Code error beyond 1 LSB | range A, 200 kOhm | -4.2 | -4.18 | -4.18 | % of reading | at most 3 | extracted front end |
| Code error beyond 1 LSB | range B, 200 kOhm | -0.521 | -0.506 | -0.122 | % of reading | at most 3 | extracted front end |
| Code error beyond 1 LSB | range B, 630 kOhm | -1.55 | -1.55 | -1.32 | % of reading | at most 3 | extracted front end |
| Code error beyond 1 LSB | range B, 2 MOhm | -4.2 | -4.18 | -4.18 | % of reading | at most 3 | extracted front end |
| Code error beyond 1 LSB | range A, 47 kOhm, tt (1.8 V, 27 C) | - | -0.844 | - | % of reading | at most 3 | extracted front end |
| Code error beyond 1 LSB | range B, 1.2 MOhm | -3.11 | -3.11 | -2.14 | % of reading | at most 3 | extracted front end |
| Code error beyond 1 LSB | 150 kOhm, read in range A directly after an over-range read in range B | -3.46 | -2.33 | -1.46 | % of reading | at most 3 | extracted front end |
| Code error beyond 1 LSB | range A, 47 kOhm, after 2 us of power-down in INTEGRATE | -0.987 | -0.844 | -0.613 | % of reading | at most 3 | extracted front end |
| Path gain error, mismatch | range A, 3 sigma of 30 samples, tt (1.8 V, 27 C) | -2.05 | - | 2.27 | % | -4 to 4 | extracted |
| Path gain error, mismatch | range B, 3 sigma of 30 samples, tt (1.8 V, 27 C) | -1.55 | - | 1.42 | % | -4 to 4 | extracted |
| Peak cell voltage, START to DONE | range A, 20 kOhm, 63 kOhm and 200 kOhm | 52.4 | 54.4 | 55.8 | mV | at most 120 | extracted front end |
| Peak cell voltage, START to DONE | range B, 200 kOhm, 630 kOhm and 2 MOhm | 53 | 54.6 | 55.9 | mV | at most 120 | extracted front end |
| Peak cell voltage, power-down to DONE | range A, 20 kOhm, 63 kOhm and 200 kOhm | 52.4 | 54.4 | 55.8 | mV | at most 120 | extracted front end |
| Peak cell voltage, power-down to DONE | range B, 200 kOhm, 630 kOhm and 2 MOhm | 53 | 54.6 | 55.9 | mV | at most 120 | extracted front end |
| Peak cell voltage, supply ramp to DONE | range B, 2 MOhm, 1.98 V, 10 us supply ramp | 55.7 | 55.8 | 55.9 | mV | at most 120 | extracted front end |
| Clamp loop phase margin | 20 kOhm cell load | 88.8 | 88.9 | 89 | deg | at least 55 | extracted |
| Clamp loop phase margin | 2 MOhm cell load | 65.9 | 67.1 | 68.4 | deg | at least 55 | extracted |
| Code noise sigma, estimate from .noise | range B, 2 MOhm | 0.0967 | 0.138 | 0.173 | LSB | at most 0.5 | model |
| Model against transistors, worst code difference | five resistances a range | 0 | 1 | 1 | LSB | at most 2 | model against extracted front end |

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

The error curves fall towards the high end of each range because the 1 LSB allowance is a
larger share of a small reading. The sawtooth on them comes from the integer code (the rounding
error moves between 0 and half a code as the ideal code passes from one integer to the next) and
grows there for the same reason.

The plots above and the model and agreement tables below also predate the macro. The model's
parameters come from block simulations of the blocks' own extractions, and the transistor points
from conversions of those blocks joined by a netlist, in the runs that each table names.

<!-- sweep model begin: written by scripts/sweep.py -->

Written by scripts/sweep.py from `signoff sim benches/sweep.toml model_sweep --corner tt,ss,ff -j 1 --out build/sweep/model_sweep` of commit 9290308, finished 2026-12-25 03:21. Source: model, with its parameters from block simulations of the extracted core with schematic bias and drivers.

| Model figure | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Worst code error beyond 1 LSB, range A, 20 to 200 kOhm | -0.1713 | -0.1713 | -0.1518 | % of reading |
| Worst code error beyond 1 LSB, range B, 200 kOhm to 2 MOhm | -0.2488 | -0.1192 | -0.1192 | % of reading |
| Code at 20 kOhm, range A | 163 | 192 | 221 |  |
| Code at 200 kOhm, range A | 16 | 19 | 22 |  |
| Code at 200 kOhm, range B | 163 | 192 | 220 |  |
| Code at 2 MOhm, range B | 16 | 19 | 22 |  |
| Largest mismatch sigma of the code, range A | 0.7485 | 1.08 | 1.399 | LSB |
| Largest mismatch sigma of the code, range B | 0.6238 | 0.852 | 1.066 | LSB |
| OVER set at and below, range A | 12.62 | 15 | 17.15 | kOhm |
| OVER set at and below, range B | 126.2 | 150 | 171.5 | kOhm |
| Smallest code above 0, range A | 5 | 7 | 9 |  |
| Smallest code above 0, range B | 5 | 7 | 8 |  |
| Code 0 at and above, range A | 522 | 585.7 | 644.7 | kOhm |
| Code 0 at and above, range B | 5321 | 5971 | 6572 | kOhm |

| Parameter from block simulations | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Reference resistor, simulated (no temperature law) | 50.98 | 59.99 | 68.98 | kOhm |
| Integrator capacitance | 19 | 21.36 | 23.86 | pF |
| Comparator falling trip (VT) | 0.38 | 0.4347 | 0.4731 | V |
| Comparator hysteresis | 14.71 | 14.92 | 15.68 | mV |
| Comparator delay at the DEINT slope, range A | 210.7 | 417.2 | 558 | ns |
| INT leakage at 0.5 V above the trip | -3.884 | 10.21 | 10.21 | pA |
| Path gain error, range A, 200 kOhm | 0.09676 | 0.1026 | 0.1263 | % |
| Path gain error, range B, 2 MOhm | 0.1002 | 0.1299 | 0.1856 | % |
| Path gain mismatch sigma, range A, 20 kOhm | 0.4579 | 0.5616 | 0.6333 | % |
| Path gain mismatch sigma, range B, 2 MOhm | 0.403 | 0.4825 | 0.544 | % |

<!-- sweep model end -->

The ten transistor points of each corner, beside the model's codes:

<!-- sweep agreement begin: written by scripts/sweep.py -->

Written by scripts/sweep.py from `signoff sim benches/sweep.toml model_agreement --corner tt,ss,ff -j 1 --out build/sweep/model_agreement` of commit 83e484f, finished 2026-12-25 03:33. Source: transistor codes from the extracted core, schematic bias and drivers, model codes from the same run's block simulations.

| Range | Cell | Ideal tt | Ideal ss | Ideal ff | Transistors tt | Transistors ss | Transistors ff | Model tt | Model ss | Model ff |
|---|---|---|---|---|---|---|---|---|---|---|
| A | 20 kOhm | 191.97 | 220.73 | 163.15 | 192 | 221 | 163 | 192 | 221 | 163 |
| A | 36 kOhm | 106.65 | 122.63 | 90.64 | 107 | 123 | 91 | 107 | 123 | 91 |
| A | 63 kOhm | 60.94 | 70.07 | 51.79 | 61 | 70 | 52 | 61 | 70 | 52 |
| A | 112 kOhm | 34.28 | 39.42 | 29.13 | 34 | 39 | 29 | 34 | 39 | 29 |
| A | 200 kOhm | 19.20 | 22.07 | 16.32 | 19 | 22 | 16 | 19 | 22 | 16 |
| B | 200 kOhm | 191.97 | 220.73 | 163.15 | 191 | 220 | 163 | 192 | 220 | 163 |
| B | 360 kOhm | 106.65 | 122.63 | 90.64 | 106 | 122 | 90 | 107 | 122 | 91 |
| B | 630 kOhm | 60.94 | 70.07 | 51.79 | 61 | 70 | 52 | 61 | 70 | 52 |
| B | 1.12 MOhm | 34.28 | 39.42 | 29.13 | 34 | 39 | 29 | 34 | 39 | 29 |
| B | 2 MOhm | 19.20 | 22.07 | 16.32 | 19 | 22 | 16 | 19 | 22 | 16 |

The worst difference of a transistor code from the model's is 1 LSB at tt, 0 LSB at ss, 1 LSB at ff, within the specification's 2 LSB.

<!-- sweep agreement end -->

### Temperature and sheet corners of the reference

ngspice drops the temperature coefficient of res_xhigh_po, so no simulated code shows it. In
silicon, tc1 is -1.47e-3 - 5e-7 x Rs per kelvin (Rs the sheet resistance, 2000 +- 300 Ohm/sq),
about -2.6e-3/K at the high sheet corner, and the code follows Rref. The model gives the codes at
the low end of each range, where they are highest, with Rref from that law at 0, 27 and 70 C and
the low, typical and high sheet corners. The other parameters stay those of each sign-off
corner. The highest code must stay below 255, so that the top of a range never reads OVER.
This table comes from the same model run as the model table, from before the macro.

<!-- sweep silicon begin: written by scripts/sweep.py -->

Written by scripts/sweep.py from `signoff sim benches/sweep.toml model_sweep --corner tt,ss,ff -j 1 --out build/sweep/model_sweep` of commit 9290308, finished 2026-12-25 03:21. Source: model, with Rref from the reference's temperature law and sheet corners, which ngspice drops.

| Resistor corner | Temperature (C) | Rref (kOhm) | Ideal code | Highest model code | At |
|---|---|---|---|---|---|
| low | 0 | 54.04 | 172.9 | 173 | tt, range A |
| low | 27 | 50.76 | 162.4 | 163 | tt, range A |
| low | 70 | 45.95 | 147.1 | 147 | tt, range A |
| typical | 0 | 63.81 | 204.2 | 205 | ff, range A |
| typical | 27 | 59.70 | 191.1 | 191 | tt, range A |
| typical | 70 | 53.66 | 171.7 | 172 | tt, range A |
| high | 0 | 73.64 | 235.6 | 236 | tt, range A |
| high | 27 | 68.64 | 219.6 | 220 | tt, range A |
| high | 70 | 61.24 | 196.0 | 196 | tt, range A |

The highest code is 236 (ideal 235.6), with the high resistor corner at 0 C and the tt parameters, in range A at 20 kOhm.

<!-- sweep silicon end -->

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the code
noise is an estimate from .noise, never a transient figure. The parameter bench takes .noise at
the operating point of each phase, at 2 MOhm in range B, where the signal is smallest. The cell
path's spectrum is weighted by the 64-clock integrate window and the reference path's by a
de-integrate window as long as the code. The comparator decides twice (the ends of PARK and
DEINT), each with its input-referred noise over its own bandwidth. res_xhigh_po and the cell model
are silent in .noise, so their 4kT/R is added by hand. The windows are taken as uncorrelated,
which counts in full the low-frequency noise that the ratio in fact cancels. The table below
comes from the model run of the model table, from before the macro.

<!-- sweep noise begin: written by scripts/sweep.py -->

Written by scripts/sweep.py from `signoff sim benches/sweep.toml model_sweep --corner tt,ss,ff -j 1 --out build/sweep/model_sweep` of commit 9290308, finished 2026-12-25 03:21. Source: model, estimate from .noise of the extracted core with schematic bias and drivers.

| Contribution at 2 MOhm, range B | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Signal path, integrate window | 0.03105 | 0.03533 | 0.03919 | LSB |
| Signal path, de-integrate window | 0.03818 | 0.04171 | 0.04503 | LSB |
| Cell, 4kT/R added by hand | 0.005637 | 0.006194 | 0.006791 | LSB |
| Reference, 4kT/R added by hand | 0.001867 | 0.001957 | 0.002095 | LSB |
| Comparator, two decisions | 0.1133 | 0.134 | 0.176 | LSB |
| Total | 0.1237 | 0.1449 | 0.186 | LSB |

<!-- sweep noise end -->

## Power

The supply current is the mean over a conversion, from the START edge to DONE. The controller runs
as RTL in d_cosim there and draws nothing, so the logic's own current is not in it. In power-down
IBIAS is opened at the front end, the controller's rail is switched off by a pfet_01v8_hvt
header, and the drivers hold BL, the clamp's force node, the clamp gate and INT at VSS.

<!-- sweep power begin: written by scripts/sweep.py -->

Written by scripts/sweep.py from build/signoff/daesense/spec/values.csv of `signoff run signoff/daesense.toml` (2026-12-25 15:52). Min and max are taken over the corners tt, ss and ff, typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Mean supply current over a conversion | range A, 20 kOhm, tt (1.8 V, 27 C) | - | 3.72 | - | uA | at most 12 | extracted front end |
| Supply current in power-down | ff (1.98 V, 70 C) | - | - | 1.71 | nA | at most 100 | extracted front end, controller as routed kit cells |

<!-- sweep power end -->

## Area

The analog front end is one drawn macro, daesense_core, 378.5 by 165.9 um, whose abstract
(`build/layout/daesense_core.lef`, from `make layout`) is the view to place. Its leaf cells are
the blocks below, joined by the macro's straps. The controller is not part of the macro: it is
placed and routed by the kit's stock flow as a block of its own.

<!-- sweep area begin: written by scripts/sweep.py -->

Written by scripts/sweep.py from build/signoff/daesense_core/report.json of `signoff run signoff/daesense_core.toml` (2026-12-25 15:56). Source: drawn layout.

| Cell | Area (um2) |
|---|---|
| bias | 1030 |
| clamp | 103 |
| column | 823 |
| comparator | 1292 |
| drivers | 518 |
| integrator | 12604 |
| mirror | 13911 |
| ota | 2081 |
| reference | 55 |
| blocks together | 32418 |
| the macro, daesense_core, blocks and straps | 62794 |

<!-- sweep area end -->

![Drawn blocks](layout.png)

From left to right: ota, clamp, column, reference, comparator, mirror and integrator (`make layout-png`).

## Using the front end

**Start-up.** Keep PD high while the supply and IBIAS come up. After PD and RST_N are both
released, the controller's reset is released two CLK edges later by flip-flops on the always-on
supply, so the controller's rail is up before its state machine runs.

**A read.** With DONE high, set RANGE_B, CELL and SCAN and raise START so that all are stable
around a rising CLK edge. That edge captures them, clears DONE and marks every register that the
read will write as unconverted (OVER and ERR both set, CODE 0), so a code left from an earlier read
is never taken for the new one. They may change on any later edge. A START while DONE is low is
ignored. Wait for DONE, then set RADDR to a cell and read CODE, OVER and ERR. They hold until the
next START that writes that register, and RADDR may change at any time.

| DONE | OVER | ERR | Meaning of the register that RADDR selects |
|---|---|---|---|
| 0 | - | - | a read is running |
| 1 | 0 | 0 | CODE is the reading |
| 1 | 1 | 0 | CODE is 255, the cell is below the range (read it in range A, or it is shorted) |
| 1 | 0 | 1 | CODE is 0, INT did not park (CMP was low when PARK started, or PARK did not trip in 64 clocks) |
| 1 | 1 | 1 | unconverted: not written since the last reset or power-down, or its read was cut off |

Reset and power-down mark all four registers unconverted. A read marks only the registers that
it will write, so after a single read of cell 2 the other three still hold whatever they held
before.

CODE, OVER, ERR and DONE are not valid while PD is high. They come from the controller's switched
rail, and the header only cuts that rail off. Once the rail has been up, it keeps its charge and
falls by leakage alone, so the outputs pass slowly through mid-rail. PD resets the controller at once,
which sets DONE, so DONE is low in power-down only when PD has been high since power-up. Once PD
has fallen and the controller's reset has been released, DONE is high and every register reads
unconverted.

**A scan.** With SCAN high, the edge that takes START converts cells 0, 1, 2 and 3 in turn in one
range, each from PRECHARGE, and DONE rises once the fourth register is written. An over-range or
an error in one cell does not stop the scan. A scan takes 4 x 176 fixed clocks plus the four PARK
and DEINT times, at most about 2 ms at 1 MHz. The scans of the clean-clone CI run of commit 2cfa709 took 1120 us
in range A (20k, 200k, 63k and open, tt) and 1262 to 1374 us in range B (2M, 20k, open and 200k,
ff and ss), with the drawn blocks extracted and the bias and drivers as schematic.

**Unselected cells.** A bitline that is not read is held at VSS by its pull-down. When its select
falls, the bitline goes from 50 mV through a dip below VSS back to VSS within 100 ns, and after
that its cell saw at most 3.8 mV in the scans above. The selected cell saw at most 68 mV (range
B, ff), on the scan's open bitline.

**Cells above the range.** The read bias holds at 50 mV only while the cell carries some current.
Below a nanoampere the clamp's loop is too slow to hold the bitline that the release of the
clamp gate charged. In range B at ff a 100 MOhm cell peaked at 66.2 mV and an open bitline at
67.9 mV, both reading 0 (`signoff sim signoff/daesense.toml convert --corner ff --at range_b=1
--at rcell=100meg,1000meg` on commit 787fd08, drawn blocks extracted, bias and drivers as
schematic), well below the cell's +0.16 V threshold.

Every conversion runs PRECHARGE and PARK, so the read after an over-range or an error read is
right, and no recovery step is needed.

**Choosing the range.** The two ranges meet at 200 kOhm, where range A reads about 19 and range
B about 192. An unknown cell is best read in range B first and read again in range A when OVER is
set. For example, a 150 kOhm cell (ideal 25.6 at typical) reads OVER in range B and then reads
within the code error limit in range A (the over-range row of the characteristics, from the
whole sign-off run), and a 47 kOhm cell reads 82 in range A (the conversion above). A code below about 19 in range A means the cell is above 200 kOhm and is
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
`make sweep` does not start. After a new whole run, `python3 scripts/sweep.py --whole` writes
those three tables alone, and `python3 scripts/sweep.py --doc` writes every table and plot again
from the runs in build/ without simulating. The script stops, and writes nothing, when a run or a
figure that it needs is missing or unreadable.
