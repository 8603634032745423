* TSPC flip-flop, inverting
.subckt ser8_tspc d ck qb vdd vss params: wn=0.3u wp=0.45u

* input stage, open while ck is low
xm1 s1 d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ; set per instance by clock rate
xm2 n1 ck s1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ; set per instance by clock rate
xm3 n1 d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ; set per instance by clock rate

* precharge stage
xm4 n2 ck vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ; set per instance by clock rate
xm5 n2 n1 s2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ; set per instance by clock rate
xm6 s2 ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ; set per instance by clock rate

* output stage, holds while ck is low
xm7 qb n2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ; set per instance by clock rate
xm8 qb ck s3 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ; set per instance by clock rate
xm9 s3 n2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ; set per instance by clock rate
.ends ser8_tspc
