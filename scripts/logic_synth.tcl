# Controller to sky130_fd_sc_hd cells for the analog benches, run by yosys -c from the root
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist $::env(LOGIC_NETLIST)
set interfaces $::env(LOGIC_INTERFACES)

# Cells kept out, as in the stock flow: probes and the multi-supply cells
set avoid {-dont_use *probe* -dont_use *lpflow*}

read_liberty -lib $liberty

# The reset release stays its own module, so its flip-flops can sit on the always-on rail.
# slang names the module after its instance, so it gets its own name back.
read_slang --keep-hierarchy --top daesense_ctrl rtl/daesense_reset_sync.sv rtl/daesense_ctrl.sv
set sliced {daesense_reset_sync$daesense_ctrl.release_sync}
yosys rename $sliced daesense_reset_sync
chtype -map $sliced daesense_reset_sync daesense_ctrl
hierarchy -check -top daesense_ctrl
synth -top daesense_ctrl

dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert -mapped
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $netlist
write_verilog -noattr -blackboxes $interfaces
