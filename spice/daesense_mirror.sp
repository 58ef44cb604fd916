* daesense mirror: PMOS range mirror, PO steering, NMOS reversing mirror with held gate
.subckt daesense_mirror vdd vss d int dump ib rb rb_b po_int po_int_b po_nin po_nin_b po_dump po_dump_b
+ rev_int rev_int_b rev_hold rev_hold_b

* PMOS cascode bias: the long diode puts ib about 1.1 V below vdd, which keeps units and
* cascodes saturated from 1.6 nA to 160 nA a unit
* (long devices are stacks of L=4 and L=5, because the kit's pfet of W=1 and L of 8 or more
* has a negative Pclm at ss)
XPBIAS1 ibm ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBIAS2 ib ib ibm vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode bias, about 80 nA into a long diode, sets the NMOS unit drains near 0.21 V
XNBP1 vcnp ib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBP2 vcn ib vcnp vdd sky130_fd_pr__pfet_01v8 W=1 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two L=10 in series, because the kit's L=20 nfet has a negative Pclm at ss
XNBN1 vcn vcn vcnm vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNBN2 vcnm vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS input, 16 units. W/L = 100 limits the fall of gm/Id to 27% from 1.6 to 160 nA a unit,
* and 49 um2 holds the level dependence of the ratio to 0.8% (3 sigma) in range A. Every unit
* is four fingers, as drawn: with nf=4 the model takes the bin of a 17.5 um finger, which
* carries 7% more current than one 70 um device would.
XPIN1 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN2 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN3 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN4 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN5 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN6 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN7 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN8 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN9 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN10 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN11 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN12 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN13 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN14 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN15 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPIN16 sin d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16

* PMOS input cascodes, small to keep the output nodes light
XPCIN1 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN2 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN3 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN4 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN5 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN6 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN7 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN8 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN9 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN10 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN11 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN12 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN13 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN14 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN15 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCIN16 d ib sin vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS output unit, always on
XPOUT1 so1 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPCOUT1 po ib so1 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS output, nine range B units
XPOUT2 so9 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPOUT3 so9 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPOUT4 so9 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPOUT5 so9 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPOUT6 so9 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPOUT7 so9 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPOUT8 so9 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPOUT9 so9 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPOUT10 so9 d vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=0.7 nf=4 ad=10.15 as=10.15 pd=71.16 ps=71.16
XPCOUT2 po9 ib so9 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCOUT3 po9 ib so9 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCOUT4 po9 ib so9 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCOUT5 po9 ib so9 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCOUT6 po9 ib so9 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCOUT7 po9 ib so9 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCOUT8 po9 ib so9 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCOUT9 po9 ib so9 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCOUT10 po9 ib so9 vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Range B switch. In range A the nine units stay biased and po9 floats up to vdd, so only this
* switch leaks into PO (its PMOS is long for that). The NMOS is lvt to close the dead zone of a
* transmission gate near 0.8 V at 1.62 V.
XNRB po9 rb po vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRB po9 rb_b po vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PO to INT, lvt NMOS for the same dead zone; 16 mV drop at 156 nA and 0.9 V, ss
XNSINT po po_int int vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSINT po po_int_b int vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PO to NIN and to the dump, minimum size
XNSNIN po po_nin nin vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPSNIN po po_nin_b nin vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNSDUMP po po_dump dump vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPSDUMP po po_dump_b dump vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS reversing units, W/L = 2/68 and 136 um2 each, for gm/Id = 13 at 52 nA and 1.5% (3 sigma)
* in range A. Every unit is two parallel stacks of four W=1 L=17 (the models stop at L=20), so
* that the range A pair can be drawn cross-coupled over two rows. All units are split alike,
* because the kit's W=1 and W=2 bins differ: a split pair beside W=2 range B units put the range
* B gain 14.7% off at tt.
* input unit, always on
XNIN1PA xin1p ng nin1pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN1PB nin1pa ng nin1pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN1PC nin1pb ng nin1pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN1PD nin1pc ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN1QA xin1q ng nin1qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN1QB nin1qa ng nin1qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN1QC nin1qb ng nin1qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN1QD nin1qc ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nine range B input units on the switched gate ngb
XNIN2PA xin2p ngb nin2pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN2PB nin2pa ngb nin2pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN2PC nin2pb ngb nin2pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN2PD nin2pc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN2QA xin2q ngb nin2qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN2QB nin2qa ngb nin2qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN2QC nin2qb ngb nin2qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN2QD nin2qc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN3PA xin3p ngb nin3pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN3PB nin3pa ngb nin3pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN3PC nin3pb ngb nin3pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN3PD nin3pc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN3QA xin3q ngb nin3qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN3QB nin3qa ngb nin3qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN3QC nin3qb ngb nin3qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN3QD nin3qc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN4PA xin4p ngb nin4pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN4PB nin4pa ngb nin4pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN4PC nin4pb ngb nin4pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN4PD nin4pc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN4QA xin4q ngb nin4qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN4QB nin4qa ngb nin4qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN4QC nin4qb ngb nin4qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN4QD nin4qc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN5PA xin5p ngb nin5pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN5PB nin5pa ngb nin5pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN5PC nin5pb ngb nin5pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN5PD nin5pc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN5QA xin5q ngb nin5qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN5QB nin5qa ngb nin5qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN5QC nin5qb ngb nin5qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN5QD nin5qc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN6PA xin6p ngb nin6pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN6PB nin6pa ngb nin6pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN6PC nin6pb ngb nin6pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN6PD nin6pc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN6QA xin6q ngb nin6qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN6QB nin6qa ngb nin6qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN6QC nin6qb ngb nin6qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN6QD nin6qc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN7PA xin7p ngb nin7pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN7PB nin7pa ngb nin7pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN7PC nin7pb ngb nin7pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN7PD nin7pc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN7QA xin7q ngb nin7qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN7QB nin7qa ngb nin7qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN7QC nin7qb ngb nin7qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN7QD nin7qc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN8PA xin8p ngb nin8pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN8PB nin8pa ngb nin8pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN8PC nin8pb ngb nin8pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN8PD nin8pc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN8QA xin8q ngb nin8qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN8QB nin8qa ngb nin8qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN8QC nin8qb ngb nin8qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN8QD nin8qc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN9PA xin9p ngb nin9pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN9PB nin9pa ngb nin9pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN9PC nin9pb ngb nin9pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN9PD nin9pc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN9QA xin9q ngb nin9qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN9QB nin9qa ngb nin9qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN9QC nin9qb ngb nin9qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN9QD nin9qc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN10PA xin10p ngb nin10pa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN10PB nin10pa ngb nin10pb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN10PC nin10pb ngb nin10pc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN10PD nin10pc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN10QA xin10q ngb nin10qa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN10QB nin10qa ngb nin10qb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN10QC nin10qb ngb nin10qc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN10QD nin10qc ngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output unit
XNOUTPA xoutp ng noutpa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTPB noutpa ng noutpb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTPC noutpb ng noutpc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTPD noutpc ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTQA xoutq ng noutqa vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTQB noutqa ng noutqb vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTQC noutqb ng noutqc vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTQD noutqc ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascodes, one a unit so that every unit drain sits at the same voltage in both ranges.
* Without them the long units still change 1.8%/V with drain voltage.
* one half cascode on each stack
XNCIN1P nin vcn xin1p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN1Q nin vcn xin1q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN2P nin vcn xin2p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN2Q nin vcn xin2q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN3P nin vcn xin3p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN3Q nin vcn xin3q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN4P nin vcn xin4p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN4Q nin vcn xin4q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN5P nin vcn xin5p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN5Q nin vcn xin5q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN6P nin vcn xin6p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN6Q nin vcn xin6q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN7P nin vcn xin7p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN7Q nin vcn xin7q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN8P nin vcn xin8p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN8Q nin vcn xin8q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN9P nin vcn xin9p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN9Q nin vcn xin9q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN10P nin vcn xin10p vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCIN10Q nin vcn xin10q vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCOUTP nout vcn xoutp vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNCOUTQ nout vcn xoutq vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* range B gate switch and range A pull-down, so range A settles on two units of gate
XNGB ng rb ngb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGB ng rb_b ngb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGBLOW ngb rb_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Diode switch, open while the gate is held. NIN falls to VSS during the hold, so PO must break
* from INT before it makes to NIN: 5 ns of overlap at ff costs about 4 LSB.
XNDIODE nin rev_hold_b ng vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDIODE nin rev_hold ng vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitor, 0.2 pF beside 1.5 pF of unit gate in range A. Its top plate is vss, so that it
* shields the ng plate below it.
XCHOLD vss ng sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* reversing output to INT or to the dump
XNRINT nout rev_int int vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRINT nout rev_int_b int vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNRDUMP nout rev_int_b dump vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRDUMP nout rev_int dump vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends daesense_mirror
