* daesense top: the drawn analog front end and the controller
.subckt daesense vdd vss blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 vread ibias clk rst_n pd start
+ range_b scan cell0 cell1 raddr0 raddr1 code0 code1 code2 code3 code4 code5 code6 code7 done over err

xcore vdd vss blf0 bls0 blf1 bls1 blf2 bls2 blf3 bls3 vread ibias pd cmp
+ l_sel_cell0 l_sel_cell1 l_sel_cell2 l_sel_cell3 l_sel_ref l_po_int l_po_dump l_rev_int
+ l_rev_hold l_pre l_rb l_gate_low l_po_nin daesense_core

xlogic vdd vss pd clk rst_n start range_b scan cell0 cell1 raddr0 raddr1 cmp
+ l_sel_cell0 l_sel_cell1 l_sel_cell2 l_sel_cell3 l_sel_ref l_gate_low l_po_int l_po_nin
+ l_po_dump l_rev_int l_rev_hold l_pre l_rb code0 code1 code2 code3 code4 code5 code6 code7
+ done over err daesense_logic
.ends daesense
