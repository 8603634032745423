* clkrx stand-in
.subckt clkrx padp padn en vref ckp ckn vdd vss
rtp padp tap 50
rtn tap padn 50
ctap tap vss 2p
bp comp_p vss v = 0.6 + 0.6 * tanh((v(padp) - v(padn)) / 0.02)
bn comp_n vss v = 0.6 - 0.6 * tanh((v(padp) - v(padn)) / 0.02)
xp1 mid_p comp_p vdd vss sg13g2_buf_2
xp2 ckp mid_p vdd vss sg13g2_buf_8
xn1 mid_n comp_n vdd vss sg13g2_buf_2
xn2 ckn mid_n vdd vss sg13g2_buf_8
.ends clkrx
