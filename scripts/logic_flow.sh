#!/usr/bin/env bash
# Controller through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_flow}
cores=${NUM_CORES:-$(nproc)}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for file in "$slow_lib" "$fast_lib" "$kit_spice"; do
    test -f "$file" || { echo "logic_flow: $file is missing" >&2; exit 1; }
done

# A run always starts from synthesis, so no stale stage is taken for a new one. The folder is
# made absolute, because the flow runs from inside it.
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
rm -rf results logs reports objects daesense_ctrl.cdl

# Flow configuration
# The slow corner is the kit's 1.60 V at 100 C and the fast one 1.95 V at -40 C, the
# nearest Liberty views outside the supply and temperature ranges.
cat > config.mk <<EOF
export DESIGN_NAME = daesense_ctrl
export DESIGN_NICKNAME = daesense_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $root/rtl/daesense_reset_sync.sv $root/rtl/daesense_ctrl.sv
export SDC_FILE = $root/rtl/daesense_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

export OR_SEED = 1

# PD gates the release flip-flops' clock. The tree builder then balances that short branch with
# a dummy load whose output has no net, and the finish step's clock-tree picture hangs on it.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
export NUM_CORES = $cores

# The hold buffer dlygate4sd3_1 holds a pfet_01v8_hvt of 0.42/0.5, whose model at ss has a
# negative Pclm and Dsub. With ngspice's model checks off, as in sign-off, its operating point can
# land on a second solution that draws 786 nA in power-down at ss, 0 C and 1.98 V.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1
EOF

# Stock flow
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" "$@"
}

start=$(date +%s)
for step in synth floorplan place cts route finish; do
    echo "logic_flow: $step" >&2
    flow "$step" > "$work/make_$step.log" 2>&1 || {
        tail -n 40 "$work/make_$step.log" >&2
        echo "logic_flow: the flow stopped in $step" >&2
        exit 1
    }
done
echo "logic_flow: flow took $(( $(date +%s) - start )) s" >&2

# Timing and violations of the routed block
results=$work/results/sky130hd/daesense_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    test -f "$file" || { echo "logic_flow: $file was not written" >&2; exit 1; }
done

RESULTS="$results" SDC="$root/rtl/daesense_ctrl.sdc" SLOW_LIB="$slow_lib" FAST_LIB="$fast_lib" \
    openroad -no_init -exit "$root/scripts/logic_timing.tcl" > "$work/timing.log" 2>&1 || {
    tail -n 40 "$work/timing.log" >&2
    echo "logic_flow: the timing run failed" >&2
    exit 1
}

# Transistor view
# write_cdl lists the routed block's cells, clock tree and buffers included, in the kit's pin
# order. The reset release moves to its own VPWR_ON net first, with every cell that feeds it up
# to the clock tree. PD holds the release gate's output high, so the tree ahead of it can stay on
# the switched rail, and on VPWR_ON it would toggle through power-down.
cat > "$work/cdl.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
set block [ord::get_db_block]

proc driver_of {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            return [$iterm getInst]
        }
    }
    return NULL
}

# Clock nets up to the first gate
set clock_nets {}
set pending [[$block findBTerm clk] getNet]
while {[llength $pending]} {
    set net [lindex $pending 0]
    set pending [lrange $pending 1 end]
    lappend clock_nets $net
    foreach iterm [$net getITerms] {
        if {![$iterm isInputSignal]} continue
        set inputs 0
        set output NULL
        foreach pin [[$iterm getInst] getITerms] {
            if {[$pin isInputSignal]} { incr inputs }
            if {[$pin isOutputSignal]} { set output [$pin getNet] }
        }
        if {$inputs == 1 && $output != "NULL"} {
            lappend pending $output
        }
    }
}

# Reset release and its fan-in
set pending {}
foreach inst [$block getInsts] {
    if {[string match {release_sync.*} [$inst getName]]} {
        lappend pending $inst
    }
}
set always_on {}
while {[llength $pending]} {
    set inst [lindex $pending 0]
    set pending [lrange $pending 1 end]
    if {$inst in $always_on} continue
    lappend always_on $inst
    foreach iterm [$inst getITerms] {
        if {![$iterm isInputSignal]} continue
        set net [$iterm getNet]
        if {$net == "NULL"} {
            puts "logic_cdl: input [$iterm getName] is not connected"
            exit 1
        }
        if {$net in $clock_nets} continue
        set driver [driver_of $net]
        if {$driver != "NULL"} {
            lappend pending $driver
        }
    }
}

set always_on_net [odb::dbNet_create $block VPWR_ON]
$always_on_net setSpecial
$always_on_net setSigType POWER
foreach inst $always_on {
    puts "logic_cdl: [$inst getName] ([[$inst getMaster] getName]) on VPWR_ON"
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getName] in {VPWR VPB}} {
            $iterm disconnect
            $iterm connect $always_on_net
        }
    }
}

write_cdl -masters $::env(KIT_SPICE) $::env(CDL)
EOF

RESULTS="$results" KIT_SPICE="$kit_spice" CDL="$work/daesense_ctrl.cdl" \
    openroad -no_init -exit "$work/cdl.tcl" > "$work/cdl.log" 2>&1 || {
    tail -n 40 "$work/cdl.log" >&2
    echo "logic_flow: write_cdl failed" >&2
    exit 1
}
grep '^logic_cdl:' "$work/cdl.log" >&2

# Figures
figure() {
    local line
    line=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?\$" "$work/timing.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "logic_flow: no $1 in $work/timing.log" >&2
        exit 1
    fi
    echo "$line"
}

setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)
route=$(figure route_drc_violations)
antenna=$(figure antenna_violations)
echo "logic_flow: ${route##* } routing DRC and ${antenna##* } antenna violations" >&2

echo "$setup"
echo "$hold"
echo "violations = $(( ${route##* } + ${antenna##* } ))"
