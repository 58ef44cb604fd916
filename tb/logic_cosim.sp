daesense logic cosimulation, one read of cell 2 against a behavioural front end

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/daesense_logic.sp

.param vdd=1.8
.param rcell=20k
.param rother=40k
.param range_b=0
.param rref=60k
.param vread=0.05
.param cint=20p
.param vtrip=0.4
.param vprecharge=0.47

* Supply and controls
VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 0.5u 10n 10n 490n 1u)
RCLK clk_src clk 1k
VRST rst_src 0 PWL(0 0 3u 0 3.01u {vdd})
RRST rst_src rst_n 1k
VSTART start_src 0 PWL(0 0 10u 0 10.01u {vdd} 11u {vdd} 11.01u 0)
RSTART start_src start 1k
VRANGE range_src 0 {range_b*vdd}
RRANGE range_src range_b 1k
VPD pd 0 0
VSCAN scan 0 0
VCELL0 cell0 0 0
VCELL1 cell1 0 {vdd}
VRADDR0 raddr0 0 0
VRADDR1 raddr1 0 {vdd}

XLOGIC vdd 0 pd clk rst_n start range_b scan cell0 cell1 raddr0 raddr1 cmp
+ sel_cell0 sel_cell1 sel_cell2 sel_cell3 sel_ref gate_low po_int po_nin po_dump rev_int
+ rev_hold pre rb code0 code1 code2 code3 code4 code5 code6 code7 done over err daesense_logic

* Behavioural front end
* Cell 2 is rcell and the other three rother, so a read of the wrong cell gives another code.
* The clamp current reaches int through the 1/16 or 10/16 output branch, and the reversing
* mirror returns the reference branch current scaled by 1 or 1/10, so both ranges
* de-integrate at 52 nA.
.param half={vdd/2}
BCELLS cells 0 V=((v(sel_cell0) > {half}) + (v(sel_cell1) > {half}) + (v(sel_cell3) > {half})) * {vread / rother}
+ + (v(sel_cell2) > {half}) * {vread / rcell}
BCLAMP clamp 0 V=(v(gate_low) < {half}) * (v(cells) + (v(sel_ref) > {half}) * {vread / rref})
BINT 0 int I=(v(rb) > {half} ? 0.625 : 0.0625) * ((v(po_int) > {half}) * v(clamp) - (v(rev_int) > {half}) * (v(rb) > {half} ? 0.1 : 1) * {vread / rref})
+ + (v(pre) > {half}) * ({vprecharge} - v(int)) / 10k
CINT int 0 {cint}
RINT int 0 1T
BCMP cmp_raw 0 V={vdd/2} * (1 + tanh((v(int) - {vtrip}) / 1m))
RCMP cmp_raw cmp 10k
CCMP cmp 0 10p

.control
set num_threads=1
set noaskquit
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done) v(over) v(err)
tran 200n 420u
let last = length(time) - 1
let high = 0.9
let value = (v(code0)[last] gt high) + 2 * (v(code1)[last] gt high) + 4 * (v(code2)[last] gt high)
let value = value + 8 * (v(code3)[last] gt high) + 16 * (v(code4)[last] gt high)
let value = value + 32 * (v(code5)[last] gt high) + 64 * (v(code6)[last] gt high)
let value = value + 128 * (v(code7)[last] gt high)
let finished = (v(done)[last] gt high) * (v(over)[last] lt high) * (v(err)[last] lt high)
if finished = 1
  echo "code = $&value"
else
  echo "conversion did not finish"
end
.endc
.end
