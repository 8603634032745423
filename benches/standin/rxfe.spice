* rxfe stand-in
.subckt rxfe padp padn en vref outp outn vdd vss
rtp padp tap 50
rtn tap padn 50
ctap tap vss 2p
bgain gain vss v = 3 * (v(padp) - v(padn))
rpole gain pole 1k
cpole pole vss 80f
bop outp vss v = 0.8 + 0.25 * tanh(v(pole) / 0.5)
bon outn vss v = 0.8 - 0.25 * tanh(v(pole) / 0.5)
.ends rxfe
