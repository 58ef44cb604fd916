# Controller: d_cosim library and logic benches, run from the project root

LOGIC_BUILD  := build/logic
LOGIC_COSIM  := $(LOGIC_BUILD)/daesense_ctrl_cosim.so
LOGIC_SOURCE := rtl/daesense_ctrl_cosim.v rtl/daesense_ctrl.sv rtl/daesense_reset_sync.sv
LOGIC_CELLS  := $(LOGIC_BUILD)/daesense_ctrl_cells.sp
KIT_CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic-cosim logic-cells logic-bench logic-reset logic-cosim-run logic-test

logic-cosim: $(LOGIC_COSIM)

# vlnggen names the library after the first .v file and writes it, with its object
# directory, where it runs. It returns 0 even when Verilator fails, so the library is removed
# first and checked after.
$(LOGIC_COSIM): $(LOGIC_SOURCE)
	mkdir -p $(LOGIC_BUILD)
	rm -rf $@ $(LOGIC_BUILD)/daesense_ctrl_cosim_obj_dir
	cd $(LOGIC_BUILD) && ngspice vlnggen -- --top-module daesense_ctrl_cosim \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCE)) > vlnggen.log 2>&1
	@test -f $@ || { cat $(LOGIC_BUILD)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

# The controller on the kit's cells, for the power-down bench. TMPDIR is short because abc can
# hang on a long one.
logic-cells: $(LOGIC_CELLS)

$(LOGIC_CELLS): rtl/daesense_ctrl.sv rtl/daesense_reset_sync.sv scripts/logic_synth.tcl daesense/logic_spice.py
	@test -n "$(PDK_ROOT)" || { echo "logic-cells: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(LOGIC_BUILD)
	rm -f $@
	LOGIC_NETLIST=$(LOGIC_BUILD)/daesense_ctrl_synth.v LOGIC_INTERFACES=$(LOGIC_BUILD)/sky130_fd_sc_hd_ports.v \
		TMPDIR=/tmp yosys -c scripts/logic_synth.tcl > $(LOGIC_BUILD)/synth.log 2>&1 \
		|| { tail -n 30 $(LOGIC_BUILD)/synth.log; echo "logic-cells: synthesis failed" >&2; exit 1; }
	$(PYTHON) -m daesense.logic_spice $(LOGIC_BUILD)/daesense_ctrl_synth.v \
		--interfaces $(LOGIC_BUILD)/sky130_fd_sc_hd_ports.v --kit $(KIT_CELLS) \
		--top daesense_ctrl --always-on daesense_reset_sync -o $@

logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	tb/run_logic.sh bench > $(LOGIC_BUILD)/logic_bench.out; status=$$?; \
		cat $(LOGIC_BUILD)/logic_bench.out; test $$status -eq 0
	grep -qx 'failures = 0' $(LOGIC_BUILD)/logic_bench.out

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	tb/run_logic.sh reset > $(LOGIC_BUILD)/logic_reset.out; status=$$?; \
		cat $(LOGIC_BUILD)/logic_reset.out; test $$status -eq 0
	grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/logic_reset.out

# One conversion through d_cosim against a behavioural front end. The sign-off tool fills in
# $ROOT for its own runs; here a copy of the logic netlist gets the project path.
logic-cosim-run: $(LOGIC_COSIM)
	sed 's#\$$ROOT#$(CURDIR)#' spice/daesense_logic.sp > $(LOGIC_BUILD)/daesense_logic.sp
	sed 's#\.\./spice/daesense_logic.sp#daesense_logic.sp#' tb/logic_cosim.sp > $(LOGIC_BUILD)/logic_cosim.sp
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(LOGIC_BUILD)/.spiceinit
	cd $(LOGIC_BUILD) && HOME=$(CURDIR)/$(LOGIC_BUILD) ngspice -b logic_cosim.sp > logic_cosim.log 2>&1
	grep -x 'code = 192' $(LOGIC_BUILD)/logic_cosim.log

logic-test: logic-bench logic-reset logic-cosim-run
