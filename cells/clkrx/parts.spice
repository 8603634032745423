* Clock receiver parts

.subckt clkrx_inverter a y vdd vss wn=1u wp=2u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1  ; sized by the instance
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1  ; sized by the instance
.ends clkrx_inverter

* Mirror-load converter and enable gate for one output
.subckt clkrx_output inp inn bias en out vdd vss
xmt tail bias vss vss sg13_lv_nmos w=4u l=0.5u ng=2       ; 2 times the diode, 80 uA
xm1 mirror inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2     ; wide pair for the 0.3 V input swing
xm2 conv inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2       ; matches xm1
xm3 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; mirror pole near 5 GHz
xm4 conv mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; matches xm3
cw_conv conv vss 2f                                        ; local wire
xinv conv rail vdd vss clkrx_inverter wn=1u wp=2u          ; restores full swing
xmg1 gated rail mid vss sg13_lv_nmos w=2u l=0.13u ng=2     ; enable gate, series pair
xmg2 mid en vss vss sg13_lv_nmos w=2u l=0.13u ng=2         ; enable gate, series pair
xmg3 gated rail vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; enable gate
xmg4 gated en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2       ; enable gate
xdrv gated out vdd vss clkrx_inverter wn=6u wp=12u         ; 17 line inputs and the spine, about 400 fF
.ends clkrx_output
