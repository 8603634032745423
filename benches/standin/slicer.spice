* slicer stand-in
.subckt slicer inp inn clk qp qn vdd vss
bdecide decide vss v = 0.6 + 0.6 * tanh((v(inp) - v(inn)) / 0.002)
xlatch qp clk decide vdd vdd vss sg13g2_dfrbpq_1
xinv qn qp vdd vss sg13g2_inv_1
.ends slicer
