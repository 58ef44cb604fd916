# daesense

daesense is a dual-range resistive read front end for a memristive compute-in-memory array on
SKY130. It reads one cell's resistance and returns an 8-bit code proportional to the ratio of the
cell's conductance to that of an on-chip 60 kOhm res_xhigh_po reference, at a few microamps. The
cell is held at a 50 mV read bias, well below its switching thresholds of +0.16 V and -0.15 V, so
a read never disturbs the weight that it reads.

The converter is a ratioed dual slope. One regulated-cascode clamp holds the bitline at 50 mV and
carries the cell current for 64 clocks of a 1 MHz clock, then the reference current until the
integrator returns to its trip point. Because the same clamp, mirror branch and capacitor serve
both slopes, the clamp offset, the read voltage and the capacitor value cancel in the code.

| Range | Cell | Code at the low end (typical) | Code at the high end (typical) |
|---|---|---|---|
| A (RANGE_B = 0) | 20 kOhm to 200 kOhm | 192 | 19.2 |
| B (RANGE_B = 1) | 200 kOhm to 2 MOhm | 192 | 19.2 |

The code is 64 x k x Rref / Rcell with k = 1 in range A and 10 in range B.

The front end serves a column of four cells, each on its own bitline, which share the converter
in time. A single read converts one cell, and a scan converts all four in turn. Each cell has its
own result register.

## Block diagram

```
             VREAD 50 mV
                |
          +-----v-----+  g   +-------+  d   +-------------+ PO  +-----------+
  s ----->| OTA       |----->| clamp |----->| PMOS range  |---->| steering  |--> INT, 20 pF MIM
  ^       | folded    |      | NMOS  |      | mirror      |     | INT/NIN/  |        |
  |       | cascode   |      +---+---+      | 1 or 10 /16 |     | dump      |   +----v-------+
  |       +-----------+          | x        +-------------+     +-----+-----+   | comparator |--> CMP
  | sense                 force  |                                    | NIN     +------------+
  +--[SR]------+---[FR]----------+                               +-----v----------+
  |            |                 |                               | NMOS reversing |--> INT or dump
  |           Rref 60 kOhm       |                               | mirror 1:1 or  |
  |            |                 |                               | 10:1, held gate|
  |           VSS                |                               +----------------+
  |                              |
  |   column switch bank: for each bitline i = 0 to 3
  +--[S_i]-- BLS_i    x --[F_i]-- BLF_i --[pull-down]-- VSS
                |                   |
                +---- joined at the array, cell i at the far end of the bitline

  CLK, RST_N, START, RANGE_B, SCAN, CELL[1:0] --> controller (SystemVerilog) --> drivers --> switch gates
  CMP --------------------------^      RADDR[1:0] --> CODE[7:0], OVER, ERR of one register; DONE
```

Each load (a cell's bitline, Rref) has a force switch from x and a sense switch to s, so the
switch resistance sits inside the loop. A bitline has a force pin BLF_i and a sense pin BLS_i,
which are joined at the array, at the far end of the bitline, so the bitline's own resistance is
inside the loop too. An unselected bitline is held at VSS by its pull-down.

The PMOS mirror's output branch is steered to the integrator while integrating, and into the
reversing mirror, whose output sinks from the integrator, while de-integrating. The dump node is held at the trip voltage VT, so a node steered onto INT moves
only by the integrated voltage.

## Layout

The analog front end is drawn as one macro, `daesense_core`, which is what every bench of the
whole front end simulates. Each block is a leaf cell drawn in Magic from the kit's device
generators (`layout/daesense_NAME.tcl`, one file a block), and `layout/daesense_assembly.tcl`
places the blocks and joins them with hand-placed straps, with no router. `make layout` runs both
through `layout/daesense_core.tcl` and writes the macro's GDS and its abstract
`build/layout/daesense_core.lef`. The macro's schematic, `spice/daesense_core.sp`, holds the
blocks, the bias, the reference and the switch drivers and carries no wire estimate, because the
extraction brings the straps' own capacitance.

The analog row stands on a VSS trunk 28 um above the south edge. From the west it holds the
column bank, whose bitline pins leave at the south edge, the clamp and the reference above the
OTA, the range mirror and the integrator, with INT in a 10 um gap between the last two. The bias
and the comparator sit under the trunk, the bias's VT and the comparator's input on short straps.
A VDD trunk runs over the row, the control channel over it (one metal3 track for each of the 27
switch controls) and the driver strip at the top, so the controller's lines, PD, CMP and VDD
arrive at the north edge.

The reference's foot has a metal4 strap of its own to a VSS pad on the west edge, and the supply
VSS joins that pad by one strap. The pad is the star point: the array's cell returns and VREAD's
ground belong on it, so no supply current flows between the reference's foot, the cells' return
and the read bias. The abstract therefore shows VSS twice, the pad and the trunk's end below it.

No switch-control line crosses INT, the mirror's held gate ng or a bitline's force or sense
track. The controls drop from the channel straight onto the column, the clamp, the mirror and the
precharge switch, int_low reaches the integrator from below, the comparator's pd and pd_b come
round by the east edge, and no strap of the macro passes over the mirror. Static lines cross INT
at five points, VP, VT and the comparator's bias on metal2, the VSS trunk and the comparator's VSS
strap on metal3. In the extracted macro (`signoff extract signoff/daesense_core.toml daesense_core`
on commit 2584831) INT couples 2.5 fF to all switch controls together, most
of it inside the mirror's and the integrator's own switches (rev_int 0.53 fF, int_low 0.39 fF),
and ng couples 0.42 fF (rb_b 0.27 fF, rb 0.10 fF).

The reversing mirror's units are each two W=1 stacks, and the range A pair is crossed over two
rows, so XNOUT and XNIN1 share one centroid. rb and rb_b run round the array, and a metal5 VSS
shield covers the hold capacitor, the ng bus and the stacks. With this the range A path's 3-sigma
mismatch fell from 2.58% to 2.16% and range B's from 1.56% to 1.48% (`make mismatch`, 30 fixed
seeds at tt, extracted mirror, on commits 633eec5 and 20ff450), and ng's coupling to rb and rb_b from 1.52 to 0.37 fF.

The abstract blocks every layer but at the pins, and metal5 over the whole mirror and integrator
as well, to keep an integrator's routing off ng and INT. The areas below are from `signoff run
signoff/daesense_core.toml`, which also finds no DRC error (KLayout's deck and Magic's full
rules), an LVS match for every block and for the macro, and an abstract true to its layout, in
the clean-clone CI run named under Results.

| Cell | Area (um2) | Arrangement |
|---|---|---|
| daesense_core | 62794 | the macro, 378.5 by 165.9 um; the blocks below and their straps |
| ota | 2081 | input pair as four fingers A B B A in its own well tied to the tail; sinks, cascodes and loads as mirrored pairs; 0.98 pF compensation MIM beside the output |
| clamp | 103 | one row on a shared VSS rail; Rref has a force strap and a sense strap that meet only at its pin, and s runs 1.6 um clear of the force bus x |
| column | 823 | four identical slices at a 3 um pitch, each a pull-down, a force switch, a sense switch and a 100 kOhm guard of two res_high_po segments; no strap or via is shared between force and sense |
| mirror | 13911 | 26 PMOS units of four fingers in one common-centroid row round the always-on output unit; 11 NMOS units of two W=1 stacks in a column with dummy rows, the range A pair crossed; hold capacitor and its switches beside it under a metal5 shield |
| integrator | 12604 | twelve 29 um MIM units (20.4 pF) in one 4 x 3 array, INT on the top plates, bottom plates on VSS |
| comparator | 1292 | input pair A B B A in its own well; tail, bias and second-stage sources as fingers of one diffusion |
| reference | 55 | three 0.69 um xhigh_po segments in series in one guard ring |
| bias | 1030 | the NMOS reference and its sinks in one common-centroid row, the PMOS taps in another, the VT, VP and dump diodes in a third, dummies at every row end |
| drivers | 518 | one strip of gate columns, PMOS over NMOS, outputs on the south edge in the channel's order |

The picture (`make layout-png`, from the macro's GDS) shows the column at the west edge, the
OTA with its compensation MIM, the mirror with the PMOS row over the NMOS column, the integrator's
array, the bias and the comparator along the bottom, and the channel and drivers at the top.

![Drawn front end](doc/layout.png)

### Macro pins

| Pin | Edge | Layer | Description |
|---|---|---|---|
| blf0 to blf3, bls0 to bls3 | south | metal2 | force and sense lines of the four bitlines |
| vread | south | metal2 | 50 mV read bias |
| ibias | south | metal2 | 200 nA bias current |
| vss | west | metal4 and metal3 | the star pad (cell returns, VREAD's ground) and the supply VSS |
| vdd | north | metal2 | supply |
| pd | north | metal2 | power-down |
| sel_cell0_in to sel_cell3_in, sel_ref_in, gate_low_in, po_int_in, po_nin_in, po_dump_in, rev_int_in, rev_hold_in, pre_in, rb_in | north | metal2 | the controller's switch controls, into the drivers |
| cmp | north | metal2 | the comparator's output, to the controller |

### Netlists

The controller's transistor view is OpenROAD's own `write_cdl` of the routed block, converted by
`daesense/logic_spice.py` only to add the junction geometry that the kit's cell SPICE lacks; its
GDS is not extracted, because the one bench that uses it, power_down, turns on cell leakage and
not on wires. `spice/daesense_drivers.sp` is typed out by `scripts/gen_drivers.py` from the same
lists that the drivers' layout loop uses. The macro's benches that must reach inside it (the clamp
loop and the settle bench) take its extraction as signoff gives it, and `benches/macro_bench.py`
brings the nets they probe out to ports (`daesense/netlist.py`), since no tool breaks a net of an
extracted netlist.

## Results

Every row of `signoff/daesense.toml` (the specification's locked limits, then the project's own
rows for cases of the design review) and of `signoff/daesense_core.toml` (the clamp loop on the drawn macro),
as judged by `signoff run`. The figure is the one nearest its limit over the row's corners and
resistances. A code error is counted beyond one LSB, so a negative figure is a code within one
LSB of the ideal. Rows that are not built yet stand in `signoff/pending` with their reasons.

Every bench that holds the whole front end (the conversions, scans, power-down, settle and clamp
loop rows) simulates the macro's extraction, with the controller as RTL in d_cosim (or as its
routed kit cells in power_down). Block benches (gain_ratio on the mirror, column_leakage on the
column) simulate their own block's extraction, and the model takes its parameters from block
benches that join the extracted blocks with estimated wire loads (`model_fixture` in
`signoff/pending`).

<!-- results begin: written by scripts/results_table.py -->

Run: signoff run signoff/daesense.toml and signoff run signoff/daesense_core.toml in the clean-clone CI run of commit e633b00 (bash .ci/run, empty HOME, CI=true, 2682 s on 8 cores) on 2026-12-25; every bench of the whole front end on the extracted macro, block benches on their blocks' extraction, the controller as RTL in d_cosim except in the power-down bench, where it is the routed kit cells.

| Row | Limit | Figure | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Code error, one conversion, range A, 47 kOhm, typical | at most 3 | -0.84445 | % of reading beyond 1 LSB | tt range_b=0 rcell=47k | extracted macro | met |
| Code error, one conversion, range B, 1.2 MOhm, every corner | at most 3 | -2.1427 | % of reading beyond 1 LSB | ss range_b=1 rcell=1.2meg | extracted macro | met |
| Code error, range A, 20k 63k 200k, beyond 1 LSB | at most 3 | -0.33056 | % of reading beyond 1 LSB | ss range_b=0 rcell=20k | extracted macro | met |
| Code error, range B, 200k 630k 2M, beyond 1 LSB | at most 3 | -0.12249 | % of reading beyond 1 LSB | ss range_b=1 rcell=200k | extracted macro | met |
| Cell path against reference path gain error, range A, mismatch | at least -4, at most 4 | 2.2741 | % | tt range_b=0, 3sigma of 30 samples | extracted mirror | met |
| Cell path against reference path gain error, range B, mismatch | at least -4, at most 4 | -1.5486 | % | tt range_b=1, 3sigma of 30 samples | extracted mirror | met |
| Peak cell voltage magnitude over a conversion, range A | at most 0.12 | 0.05577 | V | ff range_b=0 rcell=200k | extracted macro | met |
| Peak cell voltage magnitude over a conversion, range B | at most 0.12 | 0.055915 | V | ff range_b=1 rcell=2meg | extracted macro | met |
| Clamp loop phase margin, 20 kOhm and 2 MOhm cell loads | at least 55 | 65.919 | deg | ff rcell=2meg | extracted macro | met |
| Mean supply current over a conversion, range A, 20 kOhm | at most 12 | 3.7191 | uA | tt range_b=0 rcell=20k | extracted macro | met |
| Supply current in power-down, fast corner, 70 C | at most 100 | 1.7085 | nA | ff | extracted macro, controller as routed kit cells | met on the schematic |
| Code noise sigma at 2 MOhm, model, estimate from .noise | at most 0.5 | 0.17264 | LSB | ss | model, from .noise of the extracted blocks | met |
| Model against transistors, five resistances per range, worst code difference | at most 2 | 1 | LSB | tt | model against the extracted macro | met |
| Controller self-checking bench around the front-end model, failed checks | at most 0 | 0 |  | tt | RTL | met |
| Controller reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | RTL | met |
| Controller setup slack, slow and fast corners, 5% derate, routed | at least 0 | 3.3287 | ns | tt | routed sky130_fd_sc_hd cells | met |
| Controller hold slack, slow and fast corners, 5% derate, routed | at least 0 | 0.2358 | ns | tt | routed sky130_fd_sc_hd cells | met |
| Controller routing and antenna violations after the stock flow | at most 0 | 0 |  | tt | routed sky130_fd_sc_hd cells | met |
| code_error_a_stretch | at most 1.5 | -0.33056 | % of reading beyond 1 LSB | ss range_b=0 rcell=20k | extracted macro | met (stretch) |
| code_error_b_stretch | at most 1.5 | -0.12249 | % of reading beyond 1 LSB | ss range_b=1 rcell=200k | extracted macro | met (stretch) |
| supply_current_stretch | at most 6 | 3.7191 | uA | tt range_b=0 rcell=20k | extracted macro | met (stretch) |
| Worst code error of the in-range cells of a range B scan, beyond 1 LSB | at most 3 | -0.12249 | % of reading beyond 1 LSB | ss range_b=1 rcell0=2meg rcell1=20k rcell2=1000meg rcell3=200k | extracted macro | met |
| Worst code error of the in-range cells of a range A scan, beyond 1 LSB | at most 3 | -0.50586 | % of reading beyond 1 LSB | tt range_b=0 rcell0=20k rcell1=200k rcell2=63k rcell3=1000meg | extracted macro | met |
| A 20 kOhm cell read in range B at 1.62 V and 70 C ends with OVER set | at least 1 | 1 |  | tt range_b=1 rcell=20k temp=70 vdd=1.62 | extracted macro | met |
| An open cell (1 GOhm) in range B reads code 0 | at most 0 | 0 |  | tt range_b=1 rcell=1000meg | extracted macro | met |
| Code error of a 150 kOhm read in range A directly after its over-range read in range B | at most 3 | -1.4632 | % of reading beyond 1 LSB | ss rcell=150k | extracted macro | met |
| Code error of a 47 kOhm read after 2 us of power-down in INTEGRATE with RST_N high | at most 3 | -0.61314 | % of reading beyond 1 LSB | ff pd_pulse=175.3 range_b=0 rcell=47k | extracted macro | met |
| Peak cell voltage magnitude from a 10 us supply ramp to 1.98 V to the end of a conversion, range B, 2 MOhm | at most 0.12 | 0.055915 | V | ff range_b=1 rcell=2meg supply_ramp=1 vdd=1.98 | extracted macro | met |
| Peak cell voltage magnitude from the end of power-down to the end of a conversion, range A | at most 0.12 | 0.05577 | V | ff range_b=0 rcell=200k | extracted macro | met |
| Peak cell voltage magnitude from the end of power-down to the end of a conversion, range B | at most 0.12 | 0.055915 | V | ff range_b=1 rcell=2meg | extracted macro | met |
| Cells of a range B scan that break the flags: the open cell reads 0, the 20 kOhm cell 255 with OVER | at most 0 | 0 |  | ss range_b=1 rcell0=2meg rcell1=20k rcell2=1000meg rcell3=200k | extracted macro | met |
| Peak voltage magnitude of each bitline's cell from its select's rise to 100 ns after its fall, over a range B scan | at most 0.12 | 0.068749 | V | ff range_b=1 rcell0=2meg rcell1=20k rcell2=1000meg rcell3=200k | extracted macro | met |
| Peak voltage magnitude of every unselected bitline's cell over a range B scan, from 100 ns after its select falls | at most 0.12 | 0.0057354 | V | ff range_b=1 rcell0=2meg rcell1=20k rcell2=1000meg rcell3=200k | extracted macro | met |
| Peak voltage magnitude of each bitline's cell from its select's rise to 100 ns after its fall, over a range A scan | at most 0.12 | 0.068254 | V | tt range_b=0 rcell0=20k rcell1=200k rcell2=63k rcell3=1000meg | extracted macro | met |
| Peak voltage magnitude of every unselected bitline's cell over a range A scan, from 100 ns after its select falls | at most 0.12 | 0.005155 | V | tt range_b=0 rcell0=20k rcell1=200k rcell2=63k rcell3=1000meg | extracted macro | met |
| Peak cell voltage magnitude from the end of power-down to the end of a range B read of a 2 MOhm cell whose sense line is open at the array | at most 0.12 | 0.055085 | V | ff range_b=1 rcell=2meg sense_open=1 | extracted macro | met |
| Peak cell voltage magnitude from the end of power-down to the end of a range A read of a 47 kOhm cell whose sense line is open at the array | at most 0.12 | 0.054346 | V | ff range_b=0 rcell=47k sense_open=1 | extracted macro | met |
| Current the column bank draws from x and s beside a read of cell 0, bitlines 1 to 3 at VSS | at most 250 | 14.22 | pA | ff | extracted column | met |
| Cell path current into INT over INTEGRATE against its operating point, range B, 2 MOhm | at least -0.5, at most 0.5 | -0.019516 | % | ff range_b=1 rcell=2meg | extracted macro | met |
| Clamp loop phase margin of the drawn core, 20 kOhm and 2 MOhm cell loads | at least 55 | 65.919 | deg | ff rcell=2meg | extracted macro | met |

<!-- results end -->

The datasheet, `doc/datasheet.md`, gives every parameter as minimum, typical and maximum over
the corners, the transfer and error curves from the model and the transistors, the noise, the
power and the use of the front end.

## Getting started

The project needs `signoff`, the sign-off command of this machine (`signoff help`). Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed
in `signoff/pending`. It also needs ngspice 45 (with XSPICE d_cosim), OpenVAF, Verilator, Icarus
Verilog, Magic, Netgen, KLayout, Yosys (with read_slang built in), OpenROAD and the
OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT` (sky130_fd_pr and
sky130_fd_sc_hd), make, g++ and Python 3.11 with the packages of `requirements.txt` (numpy,
pytest, matplotlib).

A fresh clone is set up and tested by:

```
python3 -m pip install -r requirements.txt
make test
```

`bash .ci/run` does what CI does: it installs the packages, builds the cell model, the
controller's d_cosim library and the drawn core from source, runs `make test`, runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Make targets

| Target | What it runs |
|---|---|
| `make sim RANGE=A R=47k` | one conversion at typical through `signoff sim ... convert`, printing the code, the ideal code, the error, the peak cell voltage, the supply current, the conversion time, OVER and ERR, and which blocks are extracted; verdicts are left to `signoff run` |
| `make sim RANGE=B R=1.2M CORNER=ss TEMP=0` | the same at a named corner (tt, ss, ff) and temperature (0 to 70 C) |
| `make sim RANGE=A R=47k CELL=2` | the same on cell 2 (CELL is 0 to 3, 0 by default); the other three bitlines hold 20 kOhm cells |
| `make scan RANGE=B R=2M,20k,1G,200k` | one scan of the four cells (cell 0 first) through the scan bench, printing each cell's code, ideal code, error, OVER and ERR, the peak voltages of the selected and unselected bitlines and the scan time; CORNER and TEMP as for make sim |
| `make mismatch RANGE=A` | the path gain ratio over 30 fixed mismatch seeds at typical, printing its range's sigma, 3 sigma and sample count; verdicts are left to `signoff run` |
| `make test` | the Python tests (pytest, after `make extract`) and the controller's benches |
| `make build` | the cell model (`build/models/memristor.osdi`), the controller's d_cosim library, and the controller through the stock flow, its routed netlist written by OpenROAD's write_cdl and converted to SPICE (`build/logic/daesense_ctrl_routed.sp`) for the power-down bench; the flow takes about 4 minutes on 8 cores |
| `make routed-read` | one read at tt, range A, 47 kOhm, first through d_cosim and then on the routed controller alone with CMP replayed from that read; prints both codes and PRECHARGE counts and fails when they differ (about 1 h 50 min single-threaded) |
| `make layout` | the nine drawn blocks and the macro from `layout/daesense_core.tcl`, as Magic cells and GDS in `build/layout/`, with the macro's abstract `daesense_core.lef` |
| `make extract` | the extracted netlists of the drawn blocks and the macro in `build/extracted/`, through `signoff extract` (LVS included), for the device-geometry test |
| `make layout-png` | `doc/layout.png` from the macro's GDS, through KLayout |
| `make pex` | convert at the six code-error resistances and the clamp loop at 20 kOhm and 2 MOhm, at typical, on the extracted macro |
| `make crossings` | each block's shortest bench at the crossings of supply, temperature and passives beyond the sign-off corners, outside CI; writes `doc/crossings.md` |
| `make sweep` | the parameter bench and the model over both ranges at tt, ss and ff, the ten transistor points a corner and one conversion's waveforms (`scripts/sweep.py`, outside CI), then the datasheet's tables and plots; `python3 scripts/sweep.py --doc` writes them again from the last runs without simulating |

R takes a unit: `47k`, `1.2M` (passed to ngspice as `1.2meg`, since ngspice reads M as milli),
`1G` or `500ohm`. A value without a unit, an unknown range, corner or cell, or a scan with other
than four resistances stops with a message that names the allowed values.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; the macro's VSS star pad takes the array's cell returns and VREAD's ground (see Layout) |
| BLF0 to BLF3 | analog | force line of bitline i, 50 mV while cell i is read, VSS otherwise |
| BLS0 to BLS3 | analog | sense line of bitline i, joined to BLF_i at the array (at the cell for a single cell) |
| VREAD | analog in | 50 mV read bias, high impedance |
| IBIAS | analog in | 200 nA bias current into the front end, opened in power-down |
| CLK | in | 1 MHz conversion clock |
| RST_N | in | asynchronous reset, released two CLK edges after RST_N and PD are both inactive |
| PD | in | power-down, which also resets the controller at once |
| START | in | synchronous to CLK; the first rising edge that sees it high while DONE is high starts a read |
| RANGE_B | in | synchronous to CLK; taken with START (0 for range A, 1 for range B), for every cell of a scan |
| SCAN | in | synchronous to CLK; taken with START: 1 converts cells 0 to 3 in turn, 0 reads the cell CELL |
| CELL[1:0] | in | synchronous to CLK; taken with START: the cell that a single read converts |
| RADDR[1:0] | in | at any time: the result register shown on CODE, OVER and ERR |
| CODE[7:0], OVER, ERR | out | the result register that RADDR selects: code, over-range, park error |
| DONE | out | high while PD is low and no read runs (after reset too); cleared by the edge that takes START |

## Column

A single read converts the cell that CELL names and writes only that cell's register. A scan
converts cells 0, 1, 2 and 3 in turn, in the range that RANGE_B gave, and writes each register as
its conversion ends. An OVER or an ERR in one cell does not stop a scan. Every conversion of a
scan runs from PRECHARGE exactly as a single read does, and a cell's bitline is switched onto the
clamp only in SETTLE_CELL and INTEGRATE, with the clamp gate held low for the first clock, so each
cell is approached from below.

START is taken only while DONE is high, so a host that raises START with DONE low knows that it was
ignored. The edge that takes START marks every register that the read will write as unconverted,
and so does a reset or a power-down for all four. An unconverted register reads OVER and ERR both
set with CODE 0, a pair that no conversion returns, so a register that was never written, or
whose read was cut off, is never taken for an open cell. ERR comes with code 0 alone. OVER comes
with 255 only when DEINT ran out, and a reading that rounds to 255 returns 255 with OVER low.

| Register state | CODE | OVER | ERR |
|---|---|---|---|
| converted, in range | 0 to 255 | 0 | 0 |
| converted, over range | 255 | 1 | 0 |
| converted, park error | 0 | 0 | 1 |
| unconverted (after reset, power-down, or START until its conversion ends) | 0 | 1 | 1 |

A conversion takes about 205 fixed clocks plus its de-integrate count, so a scan lasts at most
about 2 ms at 1 MHz. The scans of the clean-clone CI run of commit 2cfa709 took 1.12 ms (range A,
tt: 20k, 200k, 63k and open) and 1.26 to 1.37 ms (range B, ff and ss: 2M, 20k, open and 200k, the
20 kOhm cell over range), with the drawn blocks extracted and the bias and drivers as schematic.

An unselected bitline is held at VSS by its pull-down, so its cell sees nothing beyond the
deselect edge, which takes the bitline from 50 mV through a dip below VSS back to VSS within
100 ns. The bank draws 14.2 pA from x and s beside a selected 2 MOhm cell at ff and 70 C, against
a budget of 250 pA, 1% of that cell's current (row column_leakage, a 10 us transient of the
extracted bank, `signoff sim signoff/daesense.toml column_leakage --corner ff` on commit 6fa89d4).

Each slice also holds a guard resistor of about 100 kOhm from BLF_i to BLS_i, two res_high_po
segments drawn below the slice's straps. With a good join at the array it moves the sense point
by about 1 uV. With the sense line broken at the array the loop regulates the force pin through
it, so the cell stays at the read bias and only the force wire's drop is lost. The res_high_po
body makes its thermal noise in .noise and has no false operating point, which is why it is used
here in place of the reference's res_xhigh_po. The rows column_open_sense and
column_open_sense_a read a 2 MOhm cell in range B and a 47 kOhm cell in range A with BLS0 open at
every corner. On commit 6fa89d4 at tt the cell stayed at 53.3 mV and read 19 (ideal 19.2), and at
52.8 mV and read 81 (ideal 81.7), with the drawn blocks extracted. Without the guard the range B
read drove the cell to 0.726 V and returned 255 with OVER.

Above the range the read bias is looser. Below a nanoampere the clamp's loop is too slow to hold
the bitline that the release of the clamp gate charged, so the bitline wanders above 50 mV
through the integration. In range B at ff a 100 MOhm cell peaked at 66.2 mV and an open bitline
at 67.9 mV, both reading 0 (`signoff sim signoff/daesense.toml convert --corner ff --at
range_b=1 --at rcell=100meg,1000meg` on commit 787fd08, drawn blocks extracted, bias and drivers
as schematic). Cells in the specified ranges peak at 56.2 mV or less (Results), and every case stays far
below the 0.12 V limit and the cell's +0.16 V threshold. The open cell of each scan is what sets
the scans' selected peak of about 68 mV.

With the bank on x and s, the drawn core's loop keeps a phase margin of 65.5 degrees or more
(extracted, `signoff sim signoff/daesense_core.toml core_loop` at every corner on commit 6fa89d4).

## Conversion

| Phase | Clocks | Load on the clamp | Output branch to | Notes |
|---|---|---|---|---|
| PRECHARGE | 64 | Rref | reversing mirror | INT precharged to VP, mirrors settle |
| PARK | to the trip, at most 64 | Rref | reversing mirror | reversing output on INT while CMP is high |
| SETTLE_CELL | 32 | cell | dump | clamp gate held at VSS for the first clock |
| INTEGRATE | 64 | cell | INT | reversing gate held |
| SETTLE_REF | 16 | Rref, cell also for the first clock | dump for the first clock, then the reversing mirror | reversing gate held for the first clock |
| DEINT | to the trip, at most 255 | Rref | reversing mirror | counted and rounded |
| DONE | - | Rref | reversing mirror | code held, every bitline at VSS |

PARK and DEINT both stop on the comparator without waiting for a clock, from the same direction
and at the same slope, so the comparator's offset and delay cancel. The count is rounded to the
nearest clock by a second sample on the falling edge, and the synchroniser latency is subtracted,
saturating at zero, so an open cell reads 0. A conversion that has not tripped after 255 clocks
returns 255 with OVER set. ERR is set if CMP is already low when PARK starts or if PARK does not
trip within 64 clocks, and the conversion then ends at once with code 0. Every conversion runs
PRECHARGE and PARK, so a read directly after an over-range read is right.

PARK leaves INT at the comparator's falling trip, below its rising trip by the hysteresis (14.7
to 15.7 mV over the corners on a 2 mV/us ramp, from the parameter bench on the extracted core
with schematic bias and drivers, in the model_sweep run of commit 9290308 that the datasheet's
model table names), so the smallest
readings never lift CMP and read 0. In range B at typical a 6 MOhm cell reads 6 (ideal 6.40) and
a 7 MOhm cell reads 6 (ideal 5.48), while 8 MOhm (ideal 4.80), 12 and 15 MOhm read 0. A reading
below about 5 LSB therefore reads 0, as an open bitline does. No point of the specified ranges
comes near this (the smallest is 14.6 in hot silicon). These figures come from `signoff sim signoff/daesense.toml convert --corner tt --at range_b=1 --at rcell=6meg,8meg,12meg,15meg` and the
same at 7meg with the integrator and comparator extracted and the other blocks as schematic.

In power-down IBIAS is opened at the front end, the controller's rail is switched off by a
pfet_01v8_hvt header, and the drivers force every bitline, x, the clamp gate and INT to VSS with every load
switch open. PD resets the controller at once. Two flip-flops on the always-on supply
(rtl/daesense_reset_sync.sv) release that reset two CLK edges after PD and RST_N are both
inactive, so the controller's rail is back before its state machine runs. CODE, OVER, ERR and
DONE sit on that rail and are not valid while PD is high (the datasheet's "Using the front end").

In the power_down bench the controller is the routed netlist of kit cells that the flow writes,
clock tree and buffers included. The two release flip-flops and the cells that feed them (input
buffers, a hold buffer and the release clock's branch of the tree, eleven cells) are on the
always-on supply, and every other cell is behind the header. PD holds the release flip-flops'
clock high, because clocked through power-down the bench read 99.46 nA at ff and 70 C, nearly
all of it those two flip-flops (`signoff sim signoff/daesense.toml power_down --corner ff` before
the change, extracted core, schematic bias and drivers, synthesised kit cells). The routed view
draws 1.75 nA there, against 0.70 nA for the synthesised view without its clock tree, because
three clkbuf_16 of the release clock now sit on the always-on supply. The bench runs 10 us and
takes its mean over the five clock periods after START, because over 100 us the mean of every
5 us window lay between 1.7494 and 1.7511 nA. Every other bench runs the controller's RTL
through d_cosim.

The routed view's count was checked against the RTL with `make routed-read`. With the benches'
10 ns clock edges at ngspice's default steps it read code 120 with a PRECHARGE of 66 clocks
against 82 and 64 through d_cosim (commit 10668bf). ngspice then takes steps of about 4 ns across
a clock edge, so the whole clock tree switches inside one step and the hold races between the
count flip-flops, whose routed hold slack is 0.19 ns, come out wrong. With each rising edge cut
into 0.5 ns breakpoints the routed view counted PRECHARGE as 64 clocks (a run stopped at
86.5 us, commit 3e53a7b). With 1 ns breakpoints the whole read on the routed view returned code
82 with a PRECHARGE of 64 clocks, exactly as through d_cosim (tb/routed_read.py with 1 ns steps
on the tree of commit 2cfa709, 44 s for the d_cosim read and 6373 s for the routed controller,
single-threaded). make routed-read resolves the edges that way since commit a538ca1. After the
flow stopped using dlygate4sd3_1, the routed controller of commit d69d3f8 read code 82 with a
PRECHARGE of 64 clocks again, equal to d_cosim (45 s and 5203 s, single-threaded).

## Model

`daesense/model.py` computes one conversion term by term as the circuit makes it: the ideal
ratio 64 x k x Rref / Rcell, the read bias held on the cell against that on Rref, the path gain
ratio at the cell's current, the current that the clamp carries beside its load in each phase
(the open switches of the column and the pull-downs, read at the clamp's drain in the parameter
bench, so the gains are the mirror's alone), INT's capacitance in each phase, leakage while INT floats and in
the de-integrate slope, the charge that the phase edges put on INT, the comparator's delay at
the PARK and DEINT slopes (which cancel only as far as the slopes are equal), its hysteresis,
the reversing mirror's settling at the start of DEINT, and the controller's rounding, latency
subtraction and OVER. Mismatch is a spread of the count, from 30 fixed-seed draws of the path
gain ratio.

Its parameters come from block simulations at the corner being judged, never from the convert
bench. `daesense/parameters.py` wires the blocks in `benches/model/fixture.sp` (never through
the core netlist) and simulates them through the header and cell netlist that `signoff` hands
to a command bench: operating points for the gains, one run of the phases per range for the
comparator delays, capacitances and edge charges, a leakage run, the mismatch draws and the
noise analysis. Three command benches use it, each in its own run folder:

| Bench | Prints |
|---|---|
| model_parameters | every parameter at its corner; no row reads it |
| model_noise | code_noise_lsb, the code noise sigma at 2 MOhm in range B, and its parts |
| model_agreement | the whole circuit's code and the model's at 20k, 36k, 63k, 112k and 200k (range A) and 200k, 360k, 630k, 1.12M and 2M (range B), and worst_lsb |

The code noise is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. `daesense/noise.py` takes the current noise into INT at the
operating point of each phase (the parameter bench's fixture with INT held), weights it by the 64-clock
integrate window and by a de-integrate window as long as the code, adds the comparator's
input-referred noise for each of its two decisions (`benches/model/noise_comparator.sp`), and
adds 4kT/R for the reference resistor and the cell, both of which are silent in .noise
(`benches/model/noise_resistors.sp` checks that at every run). The windows are taken as
uncorrelated, so low-frequency noise that the ratio cancels is counted in full.

The model benches run their ngspice runs in parallel, `DAESENSE_WORKERS` at a time (every core by
default). CI sets 1, because `signoff` counts a command bench as one core while it runs its other
benches on the remaining cores, so more workers would start more ngspice processes than there are
cores.

## Controller flow

`scripts/logic_flow.sh` (the command bench logic_flow) takes `rtl/daesense_ctrl.sv` and its
reset release through the stock OpenROAD flow for sky130hd at 1 MHz, from synthesis to the
routed and filled block, and `scripts/logic_timing.tcl` then times the result at the kit's slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% derate. It prints the
worst setup and hold slack of both corners and the routing and antenna violations.
`rtl/daesense_ctrl.sdc` gives each port its constraint with the reason: START, RANGE_B, SCAN and
CELL are launched on the falling clock edge, RADDR is asynchronous and its path to CODE, OVER and
ERR is bounded at 20 ns, the comparator input is asynchronous and bounded only by its
wire delay, the asynchronous stop rev_int = race && cmp has its own bounds, and PD and RST_N are
asynchronous resets released by the two always-on flip-flops. The flow's `make lvs` fails as
installed, so it is not run. The flow keeps the hold buffer dlygate4sd3_1 out: the kit's model of
its pfet_01v8_hvt of 0.42/0.5 is broken at ss, and in power-down at ss, 0 C and 1.98 V it made
the routed controller draw 787 nA (doc/crossings.md).

## Repository

| Folder | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block, `daesense_NAME.sp` (`daesense_drivers.sp` is typed out by `scripts/gen_drivers.py`) |
| `layout/` | the Magic Tcl script of the drawn front end, `daesense_core.tcl`, one file a drawn block and the macro's assembly, `daesense_assembly.tcl` |
| `rtl/` | the controller `daesense_ctrl.sv`, its reset release `daesense_reset_sync.sv`, its one-vector d_cosim wrapper, its timing constraints and build rules |
| `tb/` | the controller's self-checking bench, its reset test and a d_cosim deck |
| `models/` | the cell, a threshold memristor in Verilog-A |
| `benches/` | the ngspice decks that `signoff` runs, the model's command benches and their decks (`benches/model/`) |
| `daesense/` | Python: units, raw files, the convert measurement, the model, its parameter bench, the noise estimate, the controller's cell netlist writer, the make entry points |
| `scripts/` | the controller's flow, synthesis and timing scripts, the testbench's value writer, and the generators of the crossings table, the results table, the sweep and the pictures |
| `tests/` | pytest; `tests/cases/` holds inputs that the project wrote, `tests/faults/` the planted faults |
| `signoff/` | the configurations (`daesense.toml` for the whole front end, `daesense_core.toml` for the drawn blocks and the macro), the copied locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.md`, with its plots), the design review, the design failures met and the crossings table |

The cell model follows "Design and Application of Sequential Logic Circuits Based on
Memristors" (a master's thesis of Anhui Polytechnic University, in Chinese), section 2.3,
equations (2-27) to (2-31).

## Run times

The clean-clone CI run of commit d69d3f8 (`bash .ci/run`, empty HOME, `CI=true`,
`DAESENSE_WORKERS=1`) took 1667 s, inside the 30 minutes that CI aims at. It ran on 7 of the 8
cores, because a single-threaded routed read held the eighth. Install, `make build` (with the
controller's stock flow), `make layout` and `make test` (311 tests) took about 4 minutes,
`signoff run signoff/daesense.toml` 1298 s for its rows and 102 s for its two planted faults, and
`signoff run signoff/daesense_core.toml` 41 s. The clean-clone CI run of commit e633b00, on the same
circuits and benches, took 2682 s on 8 cores with every run slower, which misses the aim
(`ci_time` in signoff/pending).

The drawn macro cost the rows little. Its extraction takes about 30 s once a run, a conversion
on it took 71 s at tt as on the blocks joined by a netlist, and the clamp loop and settle benches
run on it as command benches in seconds. The planted fault range_controls_crossed reruns the one
conversion of conversion_typical (about 100 s with its extraction), where the drain-wire fault
that it replaced reran three settle transients (16 s). The scan rows lead the project's rows,
model_agreement runs one ngspice at a time, and logic_flow runs on one core. No bench starts more
ngspice processes than the one core that signoff counts for it.

These are benchmarks of single runs on this machine, not timed tests, and timings here have
varied by up to three times between runs. One conversion transient (`signoff sim
signoff/daesense.toml convert --corner tt --at range_b=0 --at rcell=47k`, one single-threaded
ngspice run that stops after DONE) took 70 s of CPU on commit 9ebe964 (9,847 time points, two
thirds of them within 40 ns of a clock edge). The parameter bench with its 30 mismatch draws
(model_parameters) took 319 s of CPU at tt. model_agreement at ss with one worker took 12.5
minutes alone. `make build` took 3 min 39 s on 8 cores, nearly all of it the stock flow.
`make sweep` took 21 minutes on 3 cores on commits from before the macro. `make pex` and
`make crossings` ran on the macro (commit acc0bb4) in about 6 and 18 minutes beside each other.
