* txdrv stand-in
.subckt txdrv inp inn en vref padp padn vdd vss
bsteer steer vss v = tanh((v(inp) - v(inn)) / 0.3)
rslew steer slow 1k
cslew slow vss 25f
bp open_p vss v = v(vref) + 0.125 * v(slow)
bn open_n vss v = v(vref) - 0.125 * v(slow)
rp open_p padp 50
rn open_n padn 50
.ends txdrv
