* daesense_clamp: clamp device, force and sense switches, pull-downs

.subckt daesense_clamp vss g d bl rf s sel_cell sel_ref gate_low bl_low x_low

* clamp, W/L = 1/2: gate 0.39 V at 2.5 nA (ff, 70 C) stays above the amplifier floor,
* 0.87 V at 2.5 uA (ss, 0 C) stays well below its ceiling
XCLAMP d g x vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cell switches: force 1.2 kOhm at ss (3 mV at 2.5 uA), L=0.5 keeps leakage at 50 mV near 1 pA
XFORCE_CELL x sel_cell bl vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSENSE_CELL bl sel_cell s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference switches: 0.83 uA needs little force width, and a small channel injects little
* charge onto the bitline when Rref makes beside the cell
XFORCE_REF x sel_ref rf vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSENSE_REF rf sel_ref s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-downs, long for low leakage while open
XGATE_LOW g gate_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBL_LOW bl bl_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XX_LOW x x_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42


.ends daesense_clamp
