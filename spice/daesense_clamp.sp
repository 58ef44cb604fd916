* daesense_clamp: clamp device, reference switches, pull-downs

.subckt daesense_clamp vss g d x rf s sel_ref gate_low x_low

* clamp, W/L = 1/2: gate 0.39 V at 2.5 nA (ff, 70 C) stays above the amplifier floor,
* 0.87 V at 2.5 uA (ss, 0 C) stays well below its ceiling
XCLAMP d g x vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference switches: 0.83 uA needs little force width, and a small channel injects little
* charge onto the bitline when Rref makes beside the cell
XFORCE_REF x sel_ref rf vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSENSE_REF rf sel_ref s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-downs, long for low leakage while open
XGATE_LOW g gate_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XX_LOW x x_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends daesense_clamp
