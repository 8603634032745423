* ser8 stand-in from standard cells
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck500b ck250 ck250b outp outn vdd vss
xone one vdd vss sg13g2_tiehi
xr0 r0 ck250 d0 one vdd vss sg13g2_dfrbpq_1
xr1 r1 ck250 d1 one vdd vss sg13g2_dfrbpq_1
xr2 r2 ck250 d2 one vdd vss sg13g2_dfrbpq_1
xr3 r3 ck250 d3 one vdd vss sg13g2_dfrbpq_1
xr4 r4 ck250 d4 one vdd vss sg13g2_dfrbpq_1
xr5 r5 ck250 d5 one vdd vss sg13g2_dfrbpq_1
xr6 r6 ck250 d6 one vdd vss sg13g2_dfrbpq_1
xr7 r7 ck250 d7 one vdd vss sg13g2_dfrbpq_1
xeven even r6 r4 r2 r0 ck500 ck250 vdd vss sg13g2_mux4_1
xodd odd r7 r5 r3 r1 ck500 ck250 vdd vss sg13g2_mux4_1
xeven_f even_f ck1gb even one vdd vss sg13g2_dfrbpq_1
xodd_f odd_f ck1gb odd one vdd vss sg13g2_dfrbpq_1
xodd_r odd_r ck1g odd_f one vdd vss sg13g2_dfrbpq_1
xmux serial odd_r even_f ck1g vdd vss sg13g2_mux2_2
xoutp outp serial vdd vss sg13g2_buf_4
xoutn outn serial vdd vss sg13g2_inv_4
.ends ser8
