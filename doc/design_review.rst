Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set
of cases was found later by reading the plan and the specification. Cases 14 to 19 come from a
review of the first cut as built, by one reviewer who read its netlists and RTL. Case 20 was
found by the power_down bench once the controller's kit cells stood in it. Cases 21 to 32 come from a
review of the drawn front end and of the column plan, and cases 33 to 39 from a review of the
column as built, with runs on its extracted blocks. The other cases were
worked through on paper; the last column names the run or test that now covers it. A case marked open
is listed in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Rref handed to the cell by make-before-break: in range B at 2 MOhm, ff, the clamp acts as
       a source follower while the slow loop catches up, and the bitline peaks at 108 to 130 mV.
     - fatal
     - The cell is approached from below. The clamp gate is held at VSS while Rref breaks and the
       cell makes, and released one clock later. SETTLE_CELL is 32 clocks.
     - Rows peak_cell_b and peak_cell_whole_run_b at every corner (schematic). A 20 MOhm cell in range B at ff (`signoff sim signoff/daesense.toml convert --corner ff --at range_b=1 --at rcell=20meg`) peaked at 62.5 mV and read 0.
   * - 2
     - PRECHARGE and PARK skipped after DONE: an over-range read leaves INT far above the trip, and
       the next in-range read returns 50 against an ideal 27.7.
     - serious
     - Every conversion runs PRECHARGE and PARK.
     - Row after_over_range (bench back_to_back): 150 kOhm read in range B (255, OVER) and then in range A, every corner. The second read is within the code-error limit (schematic).
   * - 3
     - The synchroniser latency subtracted in 8 bits wraps, so an open cell reads about 16 kOhm
       with no flag.
     - serious
     - The subtraction saturates at zero.
     - Row open_cell_code: a 1 GOhm cell in range B reads 0 with OVER and ERR clear, every corner (schematic). The controller bench checks the saturation.
   * - 4
     - Power-down leaves the bench's bias current flowing through a shorting switch, and the
       controller's flip-flops leak 60 to 200 nA at ff and 70 C.
     - serious
     - IBIAS is opened by a series switch, the controller runs on a rail behind a
       pfet_01v8_hvt header, PD forces the safe state in the drivers, and the drivers use long
       devices.
     - Row power_down_current at ff 70 C with the header and the output cells of the controller (schematic, d_cosim leaks nothing). The routed controller as kit cells is still to come.
   * - 5
     - With Rref at 65 kOhm, the 20 kOhm code reaches 255.3 in cold silicon at the high resistor
       corner, before any error.
     - serious
     - Rref is 60 kOhm, so the low end of a range reads 192 at typical and at most 236 in
       silicon.
     - tests/test_model.py: the highest silicon code at the high resistor corner and 0 C is 235.6 (model).
   * - 6
     - Mismatch sized from vth0 alone, while the kit also draws voff (NMOS) and nfactor (PMOS).
     - serious
     - The reversing pair runs near an inversion coefficient of 4 with repeated unit devices,
       and the design target is 2.5% at 3 sigma.
     - Rows gain_ratio_a and gain_ratio_b, 30 fixed seeds at typical (schematic). The mirror's own mismatch runs found that the installed kit draws only a threshold shift for nfet_01v8 and pfet_01v8, not voff or nfactor, so the sizes rest on the measured spread.
   * - 7
     - A clamp sized for weak inversion at 0.93 uA sits at the OTA's output floor at 25 nA and
       ff 70 C, so the loop loses the bitline.
     - serious
     - The clamp is sized so its gate stays inside the OTA's output range from 25 nA at ff 70 C
       to 2.5 uA at ss 0 C.
     - Rows clamp_phase_margin and code_error_b at ff and 2 MOhm, code_error_a at ss and 20 kOhm (schematic). In the clamp loop's own transient runs (schematic, not kept as benches) the gate sat at 0.49 V (ff, 2 MOhm) and 0.39 V (ff, 20 MOhm) against an OTA floor near 0.28 V, and at 0.88 V (ss, 20 kOhm).
   * - 8
     - A dump held at mid-swing makes the steered nodes jump by up to 0.37 V, about 0.47 LSB at
       2 MOhm and ss.
     - minor
     - The dump is held at VT.
     - Row code_error_b at ss and 2 MOhm (schematic).
   * - 9
     - START and RANGE_B sampled without a synchroniser can start a conversion in the old range.
     - minor
     - START and RANGE_B are specified synchronous to CLK (case 13), so no synchroniser is
       needed. Reset is released synchronously.
     - The controller bench (row logic_bench) starts conversions with RANGE_B changed on the following clock.
   * - 10
     - model_agreement run as ten serial conversions per corner takes about 15 minutes.
     - minor
     - Its conversions run as parallel single-threaded ngspice runs.
     - model_agreement runs its conversions DAESENSE_WORKERS at a time (every core by default). In
       CI it runs one, because signoff counts a command bench as one core (case 39); a corner then
       took 691 to 803 s in the clean-clone CI run of commit 2cfa709.
   * - 11
     - No row holds the extracted core to the code-error limit. The drawn core's configuration
       judges phase margin only, so a layout that reads 17 at 2 MOhm (ideal 19.2) would pass.
     - serious
     - signoff/daesense.toml simulates the drawn blocks from their extracted layouts, so convert
       runs with the extracted core in the whole circuit, at the six resistances and every
       corner, with the same limit.
     - Rows code_error_a, code_error_b, conversion_corners, peak_cell_a and peak_cell_b (extracted core, schematic bias and drivers), and core_phase_margin in signoff/daesense_core.toml.
   * - 12
     - A 20 kOhm cell read in range B at 1.62 V and 70 C saturates a 15 pF integrator at VDD.
       De-integration from there reaches the trip in 239 clocks, so the code looks valid with
       OVER clear.
     - serious
     - The integrator is 20 pF. 255 clocks of the largest de-integrate current can then not
       bring INT from 1.62 V down to VT, so the read ends with OVER.
     - Row over_range_flag: a 20 kOhm cell in range B at 1.62 V and 70 C returns 255 with OVER at every process corner (schematic).
   * - 13
     - The port table samples RANGE_B at START, but the controller took it from the
       synchronised START one or two edges later. A user who changes RANGE_B just after START
       converts in the wrong range, and DONE still shows the old code.
     - serious
     - START and RANGE_B are synchronous to CLK. The first rising edge that sees START high
       captures RANGE_B and clears DONE, OVER and ERR.
     - The controller bench (row logic_bench) changes RANGE_B on the clock after START and checks the range, and checks that DONE falls on the edge that sees START.
   * - 14
     - Power-down reset the controller only in its d_cosim wrapper. In silicon the header opens,
       the decoupling holds the rail, and the controller keeps counting: 2 us of PD at clock 24
       of INTEGRATE, RST_N high, then START, returns code 0 with DONE and no flag.
     - serious
     - PD is an input of the controller. PD or RST_N resets it at once, and two flip-flops on the
       always-on supply (rtl/daesense_reset_sync.sv) release it two CLK edges after both are
       inactive. The wrapper passes PD through.
     - Row power_down_mid_conversion: 2 us of PD in INTEGRATE with RST_N high, then START, 47 kOhm in range A, every corner. The controller bench powers down in PARK, INTEGRATE and DEINT, and loads random values into the controller's registers at eight PD releases.
   * - 15
     - gate_low was set only on entry into SETTLE_CELL from PARK. A START that misses its setup
       time can reach SETTLE_CELL through another state, and the cell then makes with the
       clamp gate free (about 0.13 V on BL at 2 MOhm, ff).
     - minor
     - gate_low is asserted for the first clock of every rise of sel_cell, whatever the phase
       before it.
     - The controller bench checks on every clock that sel_cell never rises without gate_low.
   * - 16
     - PARK leaves INT at the falling trip, some 8 mV of hysteresis below the rising trip, so
       the smallest readings never lift CMP and read 0.
     - minor
     - Stated in the README from a run. No specified point is affected.
     - `signoff sim signoff/daesense.toml convert --corner tt --at range_b=1 --at rcell=6meg,8meg,12meg,15meg` and the same at 7meg with the integrator and comparator extracted: 6 and 7 MOhm read 6 (ideal 6.40 and 5.48), 8 MOhm and above read 0 (ideal 4.80 at 8 MOhm). The README states it.
   * - 17
     - The whole-run peak rows claimed power-up, but convert starts from an operating point
       with the supply already up.
     - minor
     - A supply ramp is added, and the whole-run rows are named for what they cover.
     - Row peak_cell_supply_ramp: both supplies ramp from 0 to 1.98 V in 10 us, range B, 2 MOhm, every corner. Rows peak_cell_whole_run_a and _b are now described as starting in power-down with the supply up.
   * - 18
     - make sim printed the verdict of every row at its own run's values, so a range A run
       reported code_error_b as met.
     - minor
     - make sim prints the conversion's own figures and the netlist, and leaves verdicts to
       signoff run.
     - tests/test_cli.py checks the printed figures and that no verdict is printed.
   * - 19
     - power_down_current is met with the controller as d_cosim, which leaks nothing.
     - minor
     - The synthesised controller's kit cells stand behind the header in the power_down bench,
       and the note that the README carried beside the figure until then is gone.
     - Row power_down_current at ff, 1.98 V and 70 C with the controller as the kit's cells:
       0.667 nA in the clean-clone CI run of commit a76ba5f (extracted core, schematic bias and
       drivers).
   * - 20
     - The release flip-flops of finding 14 stay clocked through power-down. With the
       controller as the kit's cells, power_down read 99.46 nA at ff, 1.98 V and 70 C, of a
       100 nA limit, almost all of it the clock switching those two flip-flops.
     - serious
     - PD holds their clock high (clk or pd), so the fall of PD makes no edge and the release
       still takes two clock edges.
     - power_down at ff with the kit's cells: 0.667 nA. The controller bench and reset test
       pass unchanged, and the logic flow times the gated clock on the routed kit cells (setup
       3.59 ns, hold 0.24 ns). All three figures are from the clean-clone CI run of commit
       a76ba5f.

A third set of cases (21 to 32) comes from a review of the drawn front end as landed, by one
reviewer on the layout and extraction and one on the model, the noise estimate and the datasheet,
and from a review of the column plan by a third, with the specification and the plan alone. Rows
21 to 25 still wait for their fix, and each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The model's read bias is the mean of the six cell points, while the clamp holds 49.995 mV
       at 2.5 uA and 50.079 mV at 25 nA (tt), so at 20 kOhm in range A the model is 0.42 LSB
       above the transistors' unrounded count.
     - serious
     - Still to come: the read bias of each operating point, interpolated in log current as the
       path gains are.
     - Open (``model_counts`` in ``signoff/pending``).
   * - 22
     - The bare ideal round(64 k Rref / Rcell) also meets the 2 LSB agreement row at all 30
       points, so the row cannot catch a wrong model term.
     - serious
     - Still to come: a project row on the unrounded counts whose limit the bare ideal fails.
     - Open (``model_counts``).
   * - 23
     - The model's spread leaves out noise, the leakage beside the clamp's load is held in the
       gains and may be counted again, and range B's edge charge is divided by range A's
       capacitance.
     - serious
     - In part. The gains are now the mirror's, from the clamp's own current (a probe at the
       clamp drain in the parameter bench), and the current that the clamp carries beyond its
       load (the open switches of the column and the pull-downs) is one term of its own, the
       clamp leakage. The temporal sigma and the edge charge are still to come.
     - tests/test_model.py (clamp leakage by hand) and tests/test_parameters.py (leakage read
       beside the load). The rest is open (``model_counts``).
   * - 24
     - The datasheet never says that the absolute code moves with Rref (163 to 221 at 20 kOhm
       over the sign-off corners, about -16% from 0 to 70 C in silicon).
     - serious
     - Still to come: a datasheet section on the absolute code and how it is scaled by a known
       cell.
     - Open (``datasheet_limits``).
   * - 25
     - The datasheet gives no interface limits (clock range and duty, setup and hold, IBIAS
       range, bitline capacitance), no energy per conversion and no conversion time against
       code.
     - serious
     - Still to come: each limit measured at its ends at every corner.
     - Open (``datasheet_limits``).
   * - 26
     - The Kelvin point is the clamp's bl pin, so the wire to the cell and the cell's return are
       outside the loop (100 um of metal2 is 0.45% of reading at 20 kOhm), and the reference's
       foot, the cell return and VREAD's ground meet at three undrawn points.
     - serious
     - Each bitline has a force pin BLF_i and a sense pin BLS_i, joined at the array, so the
       bitline's own resistance sits inside the loop. In the drawn macro the reference's foot has
       a metal4 strap of its own to a VSS pad on the west edge, where the cell returns and
       VREAD's ground belong, and the supply VSS joins that pad by one strap.
     - Every convert, scan and loop bench models the bitline as 200 Ohm and 0.5 pF in four
       sections with the cell and the sense line at its far end. The star point is drawn in
       ``layout/daesense_assembly.tcl`` and checked by the macro's LVS in
       ``signoff/daesense_core.toml``; its resistance is not simulated, since the extraction is
       of capacitance alone.
   * - 27
     - The reversing mirror is common-centroid in range B only, rb and rb_b cross some rows but
       not others, and the held gate ng has no shield; range A's 3-sigma path mismatch is 2.62%
       against range B's 1.63%.
     - serious
     - Every reversing unit is two W=1 stacks, and the range A pair is crossed over two rows.
       rb and rb_b run round the array, a metal5 VSS shield covers the hold capacitor, the ng bus
       and the stacks, and the macro's abstract blocks metal5 over the mirror.
     - gain_ratio_a and gain_ratio_b (``make mismatch``, 30 fixed seeds at tt, extracted mirror):
       range A 2.58% before (commit 633eec5) and 2.16% after (commit 20ff450), range B 1.56% and
       1.48%. ng to rb and rb_b 1.52 fF before and 0.37 fF after, and ng to all switch controls
       0.42 fF in the extracted macro (``signoff extract`` on commit 2584831).
   * - 28
     - After reset, or for cells that a single read did not convert, RADDR shows code 0 with OVER
       and ERR clear, exactly an open cell's result, and a dropped START leaves old data behind a
       rising DONE.
     - serious
     - Reset and the edge that takes START mark the registers that the read will write as
       unconverted (OVER and ERR both set, CODE 0). DONE is high whenever no read runs, and START
       is taken only then.
     - Row logic_bench: reset, single reads of every cell, a dropped START, PD and RST_N in the
       middle of a scan, RADDR read at any time.
   * - 29
     - Six scans (two rows at three corners) would add 2 to 6 minutes to the critical path of
       CI.
     - serious
     - Scan B at ss and ff, scan A at tt, each row with its reason. No fault reruns a scan.
     - Rows column_scan_b, column_scan_a and the clean-clone CI time in the README.
   * - 30
     - A bitline is at 50 mV when its select falls, and the switches' charge dips it below VSS
       before the pull-down clears it, so an unselected bitline cannot meet 5 mV at once.
     - minor
     - The row counts a bitline as unselected from 100 ns after its select falls.
     - Rows column_peak_unselected and column_peak_unselected_a.
   * - 31
     - make scan with R=2M,20k,630k,200k in one rcell value would sweep four single reads.
     - minor
     - The scan deck takes rcell0 to rcell3, and make scan splits R into them.
     - tests/test_cli.py
   * - 32
     - make mismatch RANGE=A printed signoff's verdict of every row, range B's included, on range
       A's samples.
     - minor
     - make mismatch prints its range's sigma and 3 sigma and leaves verdicts to signoff run.
     - tests/test_cli.py
   * - 33
     - A sense line open at the array leaves the amplifier's input floating. Range B, 2 MOhm,
       BLS0 through 1 TOhm, tt: the clamp gate rails and the cell reaches 0.68 V; range A, 47 kOhm:
       0.53 V and code 255 with OVER. The read disturbs the cell and the flags blame it.
     - serious
     - A 100 kOhm res_high_po guard from BLF_i to BLS_i in each slice of the bank, drawn below its
       straps. The loop then regulates the force pin through it.
     - Rows column_open_sense (range B, 2 MOhm) and column_open_sense_a (range A, 47 kOhm) at
       every corner, peak cell voltage at most 0.12 V. On the extracted bank at tt the cell stays
       at 53.3 mV with code 19 and at 52.8 mV with code 81; without the guard, 0.726 V and 255
       with OVER (doc/failures.md).
   * - 34
     - The selected figure ended at the select's fall and the unselected one began 100 ns later,
       so a 0.3 V spike 50 ns after a fall passed.
     - serious
     - The selected figure covers each select from its rise to 100 ns after its fall.
     - tests/test_scan.py (test_deselect_edge_counts_as_selected, and the selected peak picked
       in both orders across a selection and a deselect edge); rows column_peak_selected and
       column_peak_selected_a.
   * - 35
     - The bank's unselected leakage (budget 250 pA at ff 70 C) was judged by no row, only by
       one operating point read by hand.
     - minor
     - A short transient bench of the column with cell 0 selected at 50 mV and three bitlines at
       VSS prints the current that the bank draws beside the cell. It is a transient and not an
       operating point, because a failed operating point falls back silently.
     - Row column_leakage at every corner, 250 pA (14.2 pA at ff on the extracted bank).
   * - 36
     - The datasheet's register table called every register outside the last read unconverted
       and read DONE low as a read running, while DONE is also low in power-down.
     - minor
     - The table says that reset and PD mark all four registers unconverted, a read marks only
       those that it will write, and DONE is low while PD is high.
     - doc/datasheet.md, "Using the front end", against the controller bench's reset, single-read
       and PD cases (row logic_bench).
   * - 37
     - Over a scan the selected cell peaks at 67.8 mV against 53.7 mV in a single read, set by the
       open bitline. Below a nanoampere the loop is too slow to hold the bitline that the gate
       release charged.
     - minor
     - None in the circuit, since 0.12 V is met and the cell is far above the range. The README
       and the datasheet state the read bias above the range.
     - A single read at ff in range B: 66.2 mV at 100 MOhm and 67.9 mV open, both code 0
       (`signoff sim signoff/daesense.toml convert --corner ff --at range_b=1 --at
       rcell=100meg,1000meg` on commit 787fd08).
   * - 38
     - The controller as the kit's cells counted PRECHARGE as 31 clocks with the benches' 10 ns
       clock edges, and that view was built from the synthesised netlist with no clock tree, so
       no bench showed that the routed controller counts right.
     - serious
     - The transistor view is the routed netlist that the flow writes (write_cdl, clock tree and
       buffers included), with the reset release and its fan-in on the always-on supply, and
       power_down uses it. The miscount was ngspice stepping about 4 ns across a clock edge, so
       the tree switched inside one step and the count flip-flops' hold races came out wrong.
     - ``make routed-read`` at tt, range A, 47 kOhm, the routed controller with CMP replayed from
       the d_cosim read and each rising edge cut into 1 ns breakpoints: code 82 and PRECHARGE 64
       clocks, equal to the d_cosim read (the tree of commit 2cfa709), and the same again on
       the routed controller of commit d69d3f8, whose flow keeps dlygate4sd3_1 out.
   * - 39
     - CI missed its 30 minutes (2264 s at landing, 2513 s on a clean clone). The fault
       drain_wire_picofarads reran model_agreement's 30 conversions at every corner, model_agreement
       ran three ngspice processes under each of its three command runs, power_down ran 100 us with
       the kit-cell controller, and the scans started 21 minutes into the rows.
     - serious
     - The drain-wire fault is caught by the settle row, a 106 us transient without the
       controller that holds the cell path's current over INTEGRATE to its operating point. power_down
       runs 10 us after it was profiled (its current is flat from the first clock). The model
       benches run one ngspice each in CI and the flow one thread, the one core that signoff counts
       for a command bench. The scan rows lead the project's rows.
     - The clean-clone CI run of commit 2cfa709: 1564 s on 7 of the 8 cores, the rows of
       signoff/daesense.toml in 1214 s and its faults in 16 s. The drain-wire fault later went
       with the wire estimate that it planted into, once the macro was drawn; the fault
       range_controls_crossed on the single conversion_typical run took its place.
