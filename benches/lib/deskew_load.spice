* Deskew line input load

.subckt deskew_load ckp ckn vdd vss lines=1

* Even chain input gate
cw_ckp ckp vss {lines*5f}                                                 ; 30 um from each line's input pin
xmn1 evenn0 ckp evenmid vss sg13_lv_nmos w=1.8u l=0.13u ng=1 m={lines}    ; as in the deskew line
xmn2 evenmid vdd vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 m={lines}       ; enable held high
xmp1 evenn0 ckp vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m={lines}        ; as in the deskew line
xmp2 evenn0 vdd vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m={lines}        ; enable held high
xmn3 evenn1 evenn0 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={lines}     ; first loaded stage, sets the gate's load
xmp3 evenn1 evenn0 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m={lines}     ; first loaded stage

* Odd chain input gate
cw_ckn ckn vss {lines*5f}                                                 ; 30 um from each line's input pin
xmn4 oddn0 ckn oddmid vss sg13_lv_nmos w=1.8u l=0.13u ng=1 m={lines}      ; as in the deskew line
xmn5 oddmid vdd vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 m={lines}        ; enable held high
xmp4 oddn0 ckn vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m={lines}         ; as in the deskew line
xmp5 oddn0 vdd vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m={lines}         ; enable held high
xmn6 oddn1 oddn0 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m={lines}       ; first loaded stage, sets the gate's load
xmp6 oddn1 oddn0 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m={lines}       ; first loaded stage

.ends deskew_load
