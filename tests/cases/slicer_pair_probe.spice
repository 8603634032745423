* Known tail ramps under both slicer clocks
.param vdiff=0 even_delay=0.05n odd_delay=0.55n

vsup vdd 0 {vdd}

* Clocks
* clke passes 90 % rising at 190 ps and falling at 410 ps, clko rising at 690 ps.
vclke clke 0 pwl(0 0 100p 0 200p {vdd} 400p {vdd} 500p 0)
vclko clko 0 pwl(0 0 600p 0 700p {odd_peak} 900p {odd_peak} 1000p 0)

* Tails
* Each tail ramps so that every instant has its own voltage, 1 mV per ps up on the even side and
* 0.5 mV per ps down from 0.5 V on the odd side.
vtaile taile 0 pwl(0 0 1n 1)
vtailo tailo 0 pwl(0 0.5 1n 0)

.subckt probe tailport vdd vss
vsense tailport tail 0
vgate gate vss 0.9
xminp vdd gate tail vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

xeven taile vdd 0 probe
xodd tailo vdd 0 probe
