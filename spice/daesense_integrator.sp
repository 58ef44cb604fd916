* daesense integrator: 20 pF MIM array, precharge and power-down switches
.subckt daesense_integrator vss int vp pre int_low

* 20.4 pF as twelve 29 um squares (the kit's generator stops at 30 um); 255 clocks of the
* largest de-integrate current can then not bring INT from a saturated 1.62 V down to VT, so an
* over-range read always ends OVER
XC0 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC1 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC2 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC3 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC4 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC5 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC6 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC7 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC8 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC9 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC10 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XC11 int vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29

* precharge to VP; long channel keeps the off leakage at pA
XMpre int pre vp vss sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* power-down pull-down
XMlow int int_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends daesense_integrator
