* daesense comparator: PMOS-input two-stage continuous-time comparator with hysteresis
.subckt daesense_comparator vdd vss inp inn out ib pd pd_b

* bias diode, the same W=4 L=8 unit as every current source below, for 0.08 V of saturation
XPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 200 nA tail as two repeated units, because this PMOS does not scale its current with W
XPT1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair in its own well and at W/L = 8 a side, which keeps the tail source saturated with
* VT at 0.5 V and vdd at 1.62 V (ss, 0 C). Each side is two W=4 fingers of the ABBA row, as
* drawn, so the schematic uses the layout's model bin.
XP1A a inp tail tail sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1B a inp tail tail sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2A o1 inn tail tail sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2B o1 inn tail tail sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, L=2 for first-stage gain
XN3 a a vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 o1 a vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage: two load units at twice the load current, for no systematic offset
XN5A o2 o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5B o2 o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6A o2 ib vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6B o2 ib vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hysteresis: while out is high, 12 nA from four long devices in series is added to o1, so a
* falling input trips lower and the edge regenerates (some 15 mV between the trips on a 2 mV/us
* ramp at tt, in the model's parameter bench). INT only ever trips falling,
* so the shift is the same in PARK and DEINT and cancels. The switch sits at vdd, where o2 can
* turn it fully off. L=10 segments, because the kit's L=20 pfet has a negative Pclm at ss.
XPHS hs o2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH1 hm1 ib hs vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH2 hm2 ib hm1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH3 hm3 ib hm2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH4 o1 ib hm3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter for about 5 fF, L=0.5 against power-down leakage
XN7 out o2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7 out o2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* power-down: bias to vdd, o1 low, o2 high, so out is low and no gate is left at mid-rail
XPPDB ib pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPD1 o1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPD2 o2 pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends daesense_comparator
