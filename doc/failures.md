# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made. The
figures come from schematic runs: the block's own test decks, which are not kept, or the
sign-off benches where an entry names them.

## Cell model

**The cell model would not load.** ngspice refused the instance with "incorrect model type". ngspice
has a built-in device called memristor, which took the model name first. The Verilog-A module is
now threshold_memristor.

## Bias

**Precharge after power-down took most of the phase.** With the VP tap fed by 250 nA, INT took
about 55 us of the 64 us PRECHARGE to climb from VSS to VP at typical, which leaves nothing at
the slow corner. The tap now carries 500 nA into two diodes, so it keeps the same offset above VT
and charges the 20 pF integrator in about 20 us.

## Clamp loop

**Release too slow.** With 1.57 pF of compensation, a 20 kOhm cell was still 0.36% low 32 us after
the clamp gate was released. The OTA slewed through the gate's dead zone at 0.05 to 0.08 V/us
inside a 48 kHz loop. The compensation is now 0.98 pF, which raises the unity-gain frequency at
2 MOhm to 120 kHz at 68 degrees of phase margin and leaves a residual under 0.003%.

**Low OTA gain.** The OTA gave 68 dB at first, because the folding sinks ran at 0.14 V and the
W/L 4/1 NMOS cascodes had a low output resistance. Sinks of W/L 4/4 and cascodes of 8/2 give
70.5 dB.

**Bitline bump when Rref makes.** At ff and 2 MOhm the bitline jumped about 10 mV within 10 ns as
Rref was switched in beside the cell. The channel charge of the W=2 reference force switch caused
it. That switch is now W=0.5, and the bump is 0.1 mV.

## Controller and its ngspice view

**Wrong port vector width.** Verilator stopped on WIDTHEXPAND because the output vector was 23
bits for 21 outputs. vlnggen still exited 0, so the build rule now deletes the library first
and checks that it was written.

**A testbench block named sequence.** sequence is a SystemVerilog keyword, and Icarus answered
with a cascade of errors. The block is now called stimulus.

## Benches

**A comparison read as a redirect.** In ngspice's control language `>` inside `let` redirects
output. The benches use `gt` and `lt`.

**Parameters in the control section.** Brace expressions are not evaluated in `.control`, and a
`.csparam` vector is not there before the first analysis. The convert bench stops on DONE through
an observer that divides DONE by the supply in the netlist, so its threshold is a plain number.

**Measure results read as figures.** A `meas` line prints `name = value`, which the sign-off tool
reads as a figure. clamp_loop sends its measure output to /dev/null and prints only its figures.

**A figure line cut short.** signoff sim's summary line of model_agreement ends with "and 21
more", so the datasheet can't be written from it. The sweep reads each run folder's command.log
and post.log instead.

## Range mirror and comparator

**Current does not scale with width.** A single W=2 L=8 PMOS carried 124 nA where 200 nA was
meant, because the kit's narrow and wide devices sit in different bins. Current sources are now
repeated unit instances.

**No hysteresis.** The comparator's hysteresis switch sat on the o1 side and turned itself off
before the trip. It now sits at vdd, where o2 switches it fully.

**Too much hysteresis.** A W=0.42 L=8 hysteresis source gave 80 nA and an 88 mV shift, since
narrow PMOS devices carry more current than their width says. The source is now a stack of long
narrow devices giving 12 nA and about 8 mV.

**Reversing mirror drain dependence.** The uncascoded reversing units changed by 1.8%/V with
drain voltage (-1% at 0.3 V, +0.9% at 1.1 V). Each unit now has its own NMOS cascode.

**Bias diode operating point at ss.** A stack of two W=0.42 L=20 NMOS diodes gave a singular
matrix at ss and 0 C. A single diode at a higher current replaced it, and later a stack of L=10
devices (see the next section).

**Ringing in the settling runs.** Trapezoidal integration rang by 5 nA on the current into the
20 pF capacitor and spoiled the settling figures. The settling runs use gear.

**Dead zone of the INT steering gate.** At ss and 1.62 V the PO-to-INT transmission gate dropped
0.11 V near 0.8 V and charged PO. Its NMOS is now an lvt device.

**Mismatch at an inversion coefficient of 2.** Reversing units of W=2.7 and 3 x 16.7 gave a range
A spread of 2.46% at 3 sigma. Units of W=2 and 4 x 17 lower gm/Id from 15.9 to 13.1, further from
weak inversion, and give 2.2 to 2.4%.

**Comparator tail headroom.** The tail had 0.144 V of headroom at ss against a 0.143 V saturation
voltage. W=4 L=8 units and a W=8 pair leave 0.166 V against 0.08 V.

## Whole front end

**Bitline at 10 V in a power-down.** At ff with a 1.2 MOhm cell in range B, the transient's initial
solution put BL at 0.16 V and the run then showed 10 V on BL within the first microsecond, and
1.09 V on the cell during a conversion. The cell model's DC state equation multiplies any Newton
step above the 0.16 V threshold by its 1e9 s retention constant, and the solver settled there. The
state rate is now ramped in over the first nanosecond of a transient, so every operating point
keeps the set state exactly. A test holds the operating point of a cell at 0.2 V to its set state.

**Devices outside the kit's valid range at ss.** With the model checks that the sign-off tool turns
off, the kit's pfet of W=1 and L of 8 or more, and its nfet and pfet of W=0.42 and L=20, have a
negative Pclm at ss, which plain ngspice refuses as fatal. Those devices are now stacks of shorter
ones (L=4, 5 or 10), and a scan of every MOS geometry in the design (ss at 0 and 70 C, ff at 0 and
70 C, tt at 27 C) found no fatal parameter.

**Break-before-make at the end of INTEGRATE.** The output branch went straight from INT to the
reversing mirror, whose input sits near VSS after the hold. A 5 ns overlap of the two switches at
ff moves about 3.7 LSB off INT. The branch now goes to the dump for the first clock of SETTLE_REF,
and the reversing gate stays held for that clock.

**make sim judged the edge-case rows.** `signoff sim` judges every row of a bench at the values it
is given, and a row with its own supply and temperature added a second run. The edge cases now
have their own bench name on the same deck, and make sim counts a run as done when the bench
printed its figures.

## Column

**A parameter named like the cell's model.** convert gained the parameter `cell` (the cell read),
and ngspice then put its value in place of the model name of every `N... cell rread=...` line
("Unable to find definition of model 0.0"). The cell's model is now called `memristor`.

**A deck that does not name its parameter.** The sign-off tool refused convert once rcell was only
used inside the expressions that give the four cells their values, because it checks that the
deck names `{rcell}`. The deck now sets `rcell_read={rcell}` and the expressions use that.

**Rref's top at -1.66 V after a supply ramp.** With the column in place, the supply-ramp case
(range B, 2 MOhm, ss) read 0.70 V on the cell. The operating point at zero supply, with every
switch open, put the top of Rref at -1.66 V, because the kit's res_xhigh_po turns its body
resistance negative at large voltages, and the junctions then held s, x and the bitlines some
0.6 V below VSS through the whole run. The whole-front-end benches now give ngspice a nodeset of
0 V on rf, its only real solution, and the case reads 54.8 mV (`signoff sim signoff/daesense.toml
convert_edge --corner ss --at range_b=1 --at rcell=2meg --at supply_ramp=1 --at vdd=1.98`).

## Layout

**Integrator units larger than the generator draws.** The schematic's ten 31.5 um MIM units
could not be drawn, because the kit's generator stops at 30 um a side and clips larger values
with a warning. The integrator is now twelve 29 um units (20.4 pF) in one 4 x 3 array.

**Straps drawn at half scale.** The first integrator straps landed at twice their intended
coordinates and missed every terminal. Magic's `box values` reports internal units (5 nm) but
reads its arguments as lambda (10 nm). Every coordinate is now given with the `i` suffix.

**Ports on generated shapes.** LVS reported the precharge switch's ports as unlabelled. A port
label must lie on a shape of the top cell, not only over a terminal of a generated device, so
a small patch of the terminal's metal is painted under each label.

**MIM columns apart.** The generator joins the units of an array column by column, so the first
extraction showed four capacitors. The bottom plates are now bridged on metal3 between the
columns, and the top-plate stubs meet in a metal4 strap above the array.

**Narrow via pads.** A 0.3 um metal1 to metal2 pad encloses its cut by 0.075 um, and via.5a and
m2.5 ask for 0.085 um on two adjacent sides. Every via1 pad in the comparator is 0.32 um.

**Comparator wells too close.** The current-source row's well and the hysteresis stack's well
ended 0.15 um apart, which nwell.2a refuses. An n-well bar now joins them.

**Via beside a strap.** A vdd via on the power-down switch's ring came 0.13 um from the metal1
strap that joins the source to the ring. The via moved 0.5 um along the ring.

**Via pads on narrow wires.** In the OTA, vias at the minimum cut size on wires of the same width
failed via.5a, m2.5 and via2.5, because the cut was enclosed by 0.055 um where 0.085 um is
needed on two adjacent sides. The shared `via` proc now paints a landing pad 0.12 um larger than
the cut on each metal.

**Metal3 beside the compensation MIM.** The vcp trunk ran 0.3 um from the OTA's MIM and broke
capm.11 (1.34 um to unrelated metal3) and capm.2b. The MIM moved 1.8 um further out.

**Metal1 notch in the OTA.** The fill joining XPD's drain to its gate strap left a 0.05 um notch
against the next gate contact. The fill was widened over it.

**Input pair in another model bin.** The OTA's W=4 input devices, drawn as two W=2 fingers, fall
into the kit's 2 to 3 um model bin, where a W=4 device sits in the 3 to 5 um bin. At 0.55 V of
gate drive a W=4 device carries 29 pA and two W=2 devices 65 pA. The schematic now has two W=2
units a side, as drawn, and the comparator's pair likewise two W=4 units a side. The range
mirror's W=70 PMOS units, drawn as four 17.5 um fingers, carry 7% more current in that bin than
as one 70 um device, so their schematic units are W=70 with nf=4.

**Latch-up distance in the reversing mirror.** Drawn as one 13-row generator array in a single
ring, the middle of the 17 um fingers sat more than 15 um from any tap, which LU.2 refuses.
Every row now has its own ring, and neighbouring rings share a tap strip at a 3.57 um pitch. The
cascode bias diode got its own ring for the same reason.

**Guard-ring corners.** A generator ring with metal on two adjacent sides puts its corner
contacts too close together (mcon.2, met1.1). The mirror's rings have metal on one side or on
two opposite sides.

**Small gate contacts.** The gate contact of a 0.15 um device is 0.067 um2, under met1.6's
0.083 um2, so an unused contact or one that only carries a pin fails. Single-finger switches
have their contact on one side only, and pin pads are lengthened.

**Vias on close stripes.** The two stripes of a 0.15 um finger are 0.44 um apart, and 0.32 um via
pads left 0.12 um of metal1 between them. The mirror's stripe vias are 0.26 um with landings
long along the stripe, and its metal2 columns are 0.28 um wide so that via2 keeps its enclosure.

**Via beside the hold capacitor.** The ng via stack to metal4 came within 0.5 um of the MIM
(capm.11 asks for 1.34 um to unrelated metal3). It moved below the ng wire, 1.75 um from the
capacitor.

**Metal5 widths.** The rb_b crossing on metal5 needs 1.6 um width and 0.31 um enclosure of via4
(met5.1, m5.3). Its via landings are 1.8 um and its bend corners overlap.

**Shorted hold capacitor.** The MIM generator brings its bottom plate up to a metal4 strip along
one side. A metal4 route to the top plate crossed that strip and shorted the plates, so LVS found
no capacitor. ng now enters the top plate from below, clear of the strip.

**Loop row on an undrawn block.** The first whole run of signoff/daesense_core.toml failed
core_phase_margin although the margin was met, because signoff judges that row on drawn cells
only and the loop bench hangs the undrawn reference resistor on rf. The reference is now drawn
too, as three xhigh_po segments in one guard ring.

**A layout rebuilt under running benches.** `make pex` rebuilt build/layout while a crossings run
was extracting from it, and four of its groups failed on a missing cell. The layout is now a
file target that Magic rebuilds only when a layout script changes, and the failed groups were
run again.

## Model

These come from the parameter bench's own runs (daesense/parameters.py) at tt, ss and ff on the
extracted blocks.

**PARK stopped before the trip.** The first sequence run placed the end of PARK five clocks after
INT was due to reach VT. The comparator's falling trip sits about 10 mV below VT at tt (20 mV at
ff) and CMP falls about a microsecond after the crossing, so the reversing output was switched off
first and the PARK delay could not be measured. PARK now runs five clocks past the point where INT
would be 30 mV below VT at 80% of the design slope, which covers the slow corner's larger
capacitance.

**Slow ramps that missed the rising trip.** At ff the sequence run's DEINT left INT 130 mV below
VT, and the slow ramp that was meant to cross the rising trip ended below it. INT is now
precharged to VP again before the slow ramps, which then run from VP to 60 mV below VT and back
up to 40 mV above it.

**Read bias window too tight for mismatch.** The operating-point check asked for 40 to 60 mV on
the load and failed on a mismatch draw. Over 30 draws at tt the clamp holds 33 to 67 mV (sigma
8.2 mV), from the OTA's offset. The offset cancels in the code, since the cell and Rref see the
same loop, so the check now allows 30 to 70 mV.

**Reference overflow while looking for an operating point.** In one mismatch draw at tt, ngspice
printed an out-of-range error from the body expression of res_xhigh_po while gmin stepping
searched the operating point with the reference deselected and floating, then converged. That
one error line is tolerated in the gains runs, and every value of every operating point is
checked against its design instead.

**VT's noise on a held INT.** The path noise first ran in the parameter bench's fixture with
INT held at VT plus 25 mV by a controlled source, as the gain operating points hold it. VT's
own noise then drove the integrator's 20 pF through that source and read as current noise into
INT, about eight times the real figure (0.285 against 0.035 LSB in the integrate window, from
`signoff sim signoff/daesense.toml model_noise --corner tt`, model on the extracted core).
The noise decks now set the holding source from VT's level after an operating point, from
ground, so VT's noise stays out of it.

**A .noise run that aborted.** The first path noise deck named the read-bias source as the noise
input while it had no AC value. ngspice warned, and then its noise analysis stopped with "Too
many iterations without convergence" and wrote no spectrum. The input source now carries ac 1.

**A noise plot under another name.** After a dc sweep with a meas in the same control block,
the comparator's noise spectrum was not in the plot noise1 that the deck asked for, and the
write found nothing. The decks now take the plot before the integrated-noise one (setplot
previous) right after each noise analysis.

## Logic flow

**A bound that counted the output delay.** The first SDC gave rev_int the 900 ns output delay of
the other outputs and bounded the comparator's path to it by 5 ns with set_max_delay. The timer
subtracts the output delay from such a bound too, so the path showed -895 ns of slack. Nothing
downstream samples rev_int, so its output delay is now zero, and its two paths carry the bounds
(5 ns from cmp, 100 ns from the clock edge through race).

**Unconstrained synchroniser inputs.** With no input delay on cmp, check_setup reported the D
pins of the synchroniser and of the rounding sample as unconstrained, although set_max_delay
covered them. cmp now has a zero input delay on clk, its paths to the registers keep a 10 ns
bound with -ignore_clock_latency, and its hold checks are false paths. The timing script stops
when check_setup finds anything.

**An empty DRC report.** The detailed router writes an empty report when the block is clean, so
the report alone cannot tell a clean block from a check that did not run. The timing script runs
check_drc on the final block and counts its markers. Moving one cell onto its neighbour gave 5
markers, and 5 entries in the report.

**Undriven outputs after mapping.** The synthesis for the analog benches stopped in check
-assert, which called every cell output undriven. Yosys knew the kit's cells only by name, and
they now come from the Liberty file through read_liberty -lib first.

**A renamed submodule.** read_slang --keep-hierarchy names the reset release after its instance
(daesense_reset_sync$daesense_ctrl.release_sync), and in a Tcl script a bare rename is Tcl's own
command. The script calls yosys rename and then chtype, because rename alone leaves the instance
pointing at the old name.

**Cell netlists without junctions.** The kit's SPICE of sky130_fd_sc_hd has no ad, as, pd or ps.
The converter adds a drain and a source that reach 0.29 um beyond the gate, as in the project's
own schematics. In power-down at ff this adds 3.7 nA to the two always-on flip-flops (81.4 nA
against 77.7 nA without it).

**A clocked release in power-down.** With the controller as the kit's cells, power_down read
99.46 nA at ff, 1.98 V and 70 C, against 0.34 nA with d_cosim. Nearly all of it was the 1 MHz
clock switching the two always-on release flip-flops, which stay clocked while PD holds them
in reset (81.4 nA for the two alone). PD now holds their clock high (clk or pd), so power-down
reads 0.67 nA (`signoff sim signoff/daesense.toml power_down --corner ff`). The clock is held
high and not low, so the fall of PD makes no edge. The tree builder then balanced the gated
branch with a dummy load that had no output net, and the finish step hung while drawing the
clock tree, so the flow builds the tree without dummy loads.

**A sense line open at the array.** With BLS0 open (1 TOhm at the far end) nothing tied the
amplifier's input to the bitline, so the clamp gate railed. On the extracted blocks at tt, range
B at 2 MOhm drove the cell to 0.726 V and the read ended with code 255 and OVER (`signoff sim
signoff/daesense.toml convert_edge --corner tt` with sense_open = 1, run on the column before the
guard was added). Each slice of
the column now has a 100 kOhm res_high_po guard from BLF_i to BLS_i, so the loop regulates the
force pin through it, and the same read holds the cell at 53.3 mV with code 19. The rows
column_open_sense and column_open_sense_a keep both ranges at every corner.

**A clock tree inside one time step.** The routed controller alone, with CMP replayed from a
d_cosim read at tt, read code 120 with a PRECHARGE of 66 clocks against 82 and 64 (`make
routed-read` on commit 10668bf). ngspice stepped about 4 ns across each 10 ns clock edge, so the
whole tree switched inside one step and a hold race between the count flip-flops (the count went
from 2 back to 1 at the 24 us edge) came out wrong. With each rising edge cut into 0.5 ns
breakpoints the same view counts PRECHARGE as 64, and with 1 ns breakpoints the whole read
returns code 82 with a PRECHARGE of 64, equal to the d_cosim read. The bench now resolves the
edges at 1 ns. The synthesised view's miscount with 10 ns edges had no tree, and fits the same
cause.

**Release inputs behind switched cells.** In the routed netlist the release flip-flops' inputs
come through input buffers, a hold buffer and clock-tree buffers that the flow placed, all on the
switched rail. Those cells now go on the always-on supply with the flip-flops, up to the clock
tree ahead of the PD gate, whose output PD holds high.

**A floating rail defeats dynamic gmin.** The controller's rail floats in power-down, and the
power_down bench's operating point failed dynamic gmin stepping without an error and fell back
to true gmin stepping. A nodeset of the rail at 0 V lets it converge.

**Rail droop at the clock edges (not mended).** The routed tree has 14 clkbuf_16 on the switched
rail behind the 8 um header and the 1.8 pF decoupling, and pulls the rail down by up to 280 mV at
each edge (1.52 V at tt in the routed read). It did not disturb the count once the edges were
resolved. A tree of clkbuf_2 also passed the flow (setup 3.60 ns, hold 0.26 ns, no violation)
and is the fix on hand.

**Split units in another model bin.** The first cut split only the range A pair of the reversing
mirror into two W=1 stacks and kept the nine range B units at W=2. The kit bins its nfet by
width, and the W=1 and W=2 bins do not carry the same current per square at this bias, so the
range B gain came out 14.7% off at tt (gain_ratio on the extracted mirror, from 0.07% before the
split) while range A stayed at 0.06%. Every unit is now two W=1 stacks with a half cascode
each, so that all units share one bin.

**Notch beside a via pad.** A via pad on the rb_b line, wider than the line, left a 0.065 um
metal1 notch against the gate contact strap below it (met1.2). A metal1 fill between the pad and
the strap closes it.

**A lane below the nin bus.** With every unit row in two lanes, the lowest input lane's drain
via sat 0.3 um below the end of the nin bus on metal3, so LVS found that drain on a net of its
own. The bus now starts at that via. The same pass moved the ib via off a cascode gate contact
(met1.2) and the ib dip under the vdd line 0.35 um clear of it (met3.2).

**Bias schematic in another bin.** The bias schematic gave the reference one W=4 device and each
sink one W=2 device, while the drawn row has W=1 fingers. The kit bins its nfet by width, so the
extracted sinks carried 103 nA against the schematic's 90.7 nA, and the conversion's supply
current rose from 2.98 to 3.39 uA when the bias was first simulated from its layout (tt, 47 kOhm).
The schematic now lists the units as drawn, four W=1 for the reference and two for each sink.

**Bias wells too close.** XMpoff's generated well ended 0.12 um from the PMOS row's well
(nwell.2a, and hvi.5 in Magic's rules). A bridging strip left notches, so one nwell rectangle now
covers both.

**Driver strip, metal2 notches.** Metal2 lines of 0.2 um between wider via pads left gaps under
0.14 um wherever a metal3 track ran just below an input or drain via (38 met2.2 errors). Every
vertical metal2 line of the strip is now as wide as the pads, 0.4 um.

**Driver strip, taps.** The tap strips stopped 0.1 um inside a well that ends at the cell edge,
where 0.18 um is needed (diff/tap.10), and their first contacts sat too close to the strip ends
(licon.7, li.5). The strips are inset by 0.25 um and their contacts start 0.55 um in.

**Driver strip, long links on metal1.** Tracks were first handed out west to east, so two long
links took the metal1 tracks and the short local links went to metal3. They are now handed out
shortest first, and only the 11 long links use metal3.

**pd_b beside the integrator's plates.** The first route of the comparator's pd_b ran on metal4
just below the integrator, parallel to the bottom edge of the top plates, and the extracted macro
showed 2.3 fF between it and INT, more than all the other switch controls together. It now runs
on metal2 and metal3 under the vss trunk, and INT's coupling to every switch control fell from
4.7 to 2.5 fF, nearly all of it inside the mirror's and integrator's own switches.

**A loop variable that named the output folder.** A loop over the mirror's control pairs in the
assembly used the variable output, which the layout script already held as its output folder, so
make layout wrote every cell into a folder named after the last pin and then reported the GDS
missing. The loop variable is now driver.

**A hold buffer with a broken model at ss.** The power-down bench at ss, 0 C and 1.98 V (make
crossings) drew 786.8 nA. The whole current ran through one off pfet_01v8_hvt of 0.42/0.5 in the
dlygate4sd3_1 that the flow had placed as a hold buffer on the always-on reset release. The kit's
model of that size has a negative Pclm and Dsub at ss, which ngspice refuses as fatal with its
model checks on; with them off, as in sign-off, the operating point took a second solution. The
device check of the tests had left out the routed controller's cells. The flow now keeps
dlygate4sd3_1 out, the hold fix takes clkdlybuf4s cells, the crossing draws 0.61 nA, and the
device check reads the routed netlist too.
