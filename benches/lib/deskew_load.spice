* Deskew line input load

.subckt deskew_load ckp ckn vdd vss

* Even chain input gate
cw_ckp ckp vss 5f                                         ; 30 um from the line's input pin
xmn1 evenn0 ckp evenmid vss sg13_lv_nmos w=1.8u l=0.13u ng=1   ; as in the deskew line
xmn2 evenmid vdd vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1      ; enable held high
xmp1 evenn0 ckp vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1       ; as in the deskew line
xmp2 evenn0 vdd vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1       ; enable held high
xin1 evenn0 evenn1 vdd vss deskew_inverter wn=0.9u wp=1.8u     ; first loaded stage, sets the gate's load

* Odd chain input gate
cw_ckn ckn vss 5f                                         ; 30 um from the line's input pin
xmn3 oddn0 ckn oddmid vss sg13_lv_nmos w=1.8u l=0.13u ng=1     ; as in the deskew line
xmn4 oddmid vdd vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1       ; enable held high
xmp3 oddn0 ckn vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1        ; as in the deskew line
xmp4 oddn0 vdd vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1        ; enable held high
xin2 oddn0 oddn1 vdd vss deskew_inverter wn=0.9u wp=1.8u       ; first loaded stage, sets the gate's load

.ends deskew_load
