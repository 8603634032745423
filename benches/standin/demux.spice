* demux stand-in from standard cells
.subckt demux qe qo clke clko rst d0 d1 d2 d3 d4 d5 d6 d7 rck250 vdd vss
xreset reset_b rst vdd vss sg13g2_inv_1
xclke_b clke_b clke vdd vss sg13g2_inv_2
xclko_b clko_b clko vdd vss sg13g2_inv_1
xes es clke_b qe reset_b vdd vss sg13g2_dfrbpq_1
xos os clko_b qo reset_b vdd vss sg13g2_dfrbpq_1
xe0 e0 clke_b es reset_b vdd vss sg13g2_dfrbpq_1
xo0 o0 clke_b os reset_b vdd vss sg13g2_dfrbpq_1
xe1 e1 clke_b e0 reset_b vdd vss sg13g2_dfrbpq_1
xo1 o1 clke_b o0 reset_b vdd vss sg13g2_dfrbpq_1
xe2 e2 clke_b e1 reset_b vdd vss sg13g2_dfrbpq_1
xo2 o2 clke_b o1 reset_b vdd vss sg13g2_dfrbpq_1
xe3 e3 clke_b e2 reset_b vdd vss sg13g2_dfrbpq_1
xo3 o3 clke_b o2 reset_b vdd vss sg13g2_dfrbpq_1
xdiv2 q2 q2_b clke q2_b reset_b vdd vss sg13g2_dfrbp_1
xdiv4 q4 q4_b q2 q4_b reset_b vdd vss sg13g2_dfrbp_1
xrck rck250 q4 vdd vss sg13g2_buf_4
xword_ck word_ck q4 vdd vss sg13g2_inv_2
xd0 d0 word_ck e3 reset_b vdd vss sg13g2_dfrbpq_1
xd1 d1 word_ck o3 reset_b vdd vss sg13g2_dfrbpq_1
xd2 d2 word_ck e2 reset_b vdd vss sg13g2_dfrbpq_1
xd3 d3 word_ck o2 reset_b vdd vss sg13g2_dfrbpq_1
xd4 d4 word_ck e1 reset_b vdd vss sg13g2_dfrbpq_1
xd5 d5 word_ck o1 reset_b vdd vss sg13g2_dfrbpq_1
xd6 d6 word_ck e0 reset_b vdd vss sg13g2_dfrbpq_1
xd7 d7 word_ck o0 reset_b vdd vss sg13g2_dfrbpq_1
.ends demux
