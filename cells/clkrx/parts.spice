* Clock receiver parts

.subckt clkrx_inverter a y vdd vss wn=1u wp=2u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1  ; sized by the instance
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1  ; sized by the instance
.ends clkrx_inverter

* Mirror-load converter with an enable gate for one output
.subckt clkrx_converter inp inn bias en conv rail vdd vss
xmt tail bias vss vss sg13_lv_nmos w=3u l=0.5u ng=2       ; 1.5 times the diode, 60 uA
xm1 mirror inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2     ; wide pair for the 0.3 V input swing
xm2 conv inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2       ; matches xm1
xm3 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; mirror pole near 5 GHz
xm4 conv mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; matches xm3
cw_conv conv vss 2f                                        ; local wire
xmidle conv en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; parks conv high when disabled
xmg1 rail conv mid vss sg13_lv_nmos w=2u l=0.13u ng=2      ; enable gate, series pair
xmg2 mid en vss vss sg13_lv_nmos w=2u l=0.13u ng=2         ; enable gate, series pair
xmg3 rail conv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2      ; enable gate
xmg4 rail en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; enable gate, parks the rail high when disabled
.ends clkrx_converter

* Cross-coupled keeper
* The footer opens when disabled, because both sides are then parked at the same level and the
* pair would otherwise draw a crowbar current.
.subckt clkrx_keeper a b en vdd vss wn=1u wp=2u wf=2u
xna b a foot vss sg13_lv_nmos w={wn} l=0.13u ng=1  ; sized by the instance
xpa b a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1   ; sized by the instance
xnb a b foot vss sg13_lv_nmos w={wn} l=0.13u ng=1  ; sized by the instance
xpb a b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1   ; sized by the instance
xfoot foot en vss vss sg13_lv_nmos w={wf} l=0.13u ng=2  ; wide enough to leave the pull-down nearly unchanged
.ends clkrx_keeper

* Output driver
* Both inverters run at a fan-out near 12, so the PMOS and NMOS skew of one cancels that of the
* other at the sf and fs corners. The first inverter's width ratio sets the duty.
.subckt clkrx_driver in out vdd vss
xfirst in first vdd vss clkrx_inverter wn=0.8u wp=1.3u    ; 0.1 um moved from PMOS to NMOS adds about 4 % of duty
xlast first out vdd vss clkrx_inverter wn=8u wp=16u       ; 17 line inputs and the spine, about 450 fF
.ends clkrx_driver
