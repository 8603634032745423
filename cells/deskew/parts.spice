* Deskew line parts

.subckt deskew_inverter a y vdd vss wn=0.6u wp=1.2u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1  ; sized by the instance
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1  ; sized by the instance
.ends deskew_inverter

* One switched load of UNITS unit cells
.subckt deskew_switched node sel selb vdd vss units=1
xmn node sel top vss sg13_lv_nmos w={units*0.3u} l=0.13u ng=1    ; 0.3 um a unit keeps R times C equal in every weight
xmp node selb top vdd sg13_lv_pmos w={units*0.45u} l=0.13u ng=1  ; 1.5 times the NMOS for a flat on-resistance
xc top vss cap_cmim w=1.4u l={units*1.4u}                         ; 3.2 fF a unit, about 11 ps at tt
.ends deskew_switched

.subckt deskew_chain ck en c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b out vdd vss

* Input gate
cw_ck ck vss 5f  ; 30 um from the line's input pin
xmn1 n0 ck mid vss sg13_lv_nmos w=1.8u l=0.13u ng=1    ; series pair, twice the stage NMOS
xmn2 mid en vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1   ; series pair, twice the stage NMOS
xmp1 n0 ck vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1    ; matches the stage PMOS
xmp2 n0 en vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1    ; matches the stage PMOS

* Loaded stages
xi1 n0 n1 vdd vss deskew_inverter wn=0.9u wp=1.8u   ; 4 units add about 44 ps at tt
xi2 n1 n2 vdd vss deskew_inverter wn=0.9u wp=1.8u   ; same as every loaded stage
xi3 n2 n3 vdd vss deskew_inverter wn=0.9u wp=1.8u   ; same as every loaded stage
xi4 n3 n4 vdd vss deskew_inverter wn=0.9u wp=1.8u   ; same as every loaded stage
xi5 n4 n5 vdd vss deskew_inverter wn=0.9u wp=1.8u   ; same as every loaded stage
xi6 n5 n6 vdd vss deskew_inverter wn=0.9u wp=1.8u   ; same as every loaded stage
xi7 n6 n7 vdd vss deskew_inverter wn=0.9u wp=1.8u   ; same as every loaded stage
xi8 n7 n8 vdd vss deskew_inverter wn=0.9u wp=1.8u   ; same as every loaded stage
xi9 n8 n9 vdd vss deskew_inverter wn=0.9u wp=1.8u   ; same as every loaded stage
xi10 n9 n10 vdd vss deskew_inverter wn=0.9u wp=1.8u ; same as every loaded stage
xi11 n10 n11 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi12 n11 n12 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi13 n12 n13 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi14 n13 n14 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi15 n14 n15 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi16 n15 n16 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi17 n16 n17 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi18 n17 n18 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi19 n18 n19 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi20 n19 n20 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi21 n20 n21 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi22 n21 n22 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi23 n22 n23 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi24 n23 n24 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi25 n24 n25 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi26 n25 n26 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi27 n26 n27 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi28 n27 n28 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi29 n28 n29 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi30 n29 n30 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi31 n30 n31 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage
xi32 n31 n32 vdd vss deskew_inverter wn=0.9u wp=1.8u; same as every loaded stage

* Switched loads
* Every weight above c2 is built from whole 4-unit stages, so each carry swaps equal stages.
xs1 n1 c6 c6b vdd vss deskew_switched units=4       ; c6, 64 units over 16 stages
xs2 n2 c6 c6b vdd vss deskew_switched units=4       ; c6
xs3 n3 c6 c6b vdd vss deskew_switched units=4       ; c6
xs4 n4 c6 c6b vdd vss deskew_switched units=4       ; c6
xs5 n5 c6 c6b vdd vss deskew_switched units=4       ; c6
xs6 n6 c6 c6b vdd vss deskew_switched units=4       ; c6
xs7 n7 c6 c6b vdd vss deskew_switched units=4       ; c6
xs8 n8 c6 c6b vdd vss deskew_switched units=4       ; c6
xs9 n9 c6 c6b vdd vss deskew_switched units=4       ; c6
xs10 n10 c6 c6b vdd vss deskew_switched units=4     ; c6
xs11 n11 c6 c6b vdd vss deskew_switched units=4     ; c6
xs12 n12 c6 c6b vdd vss deskew_switched units=4     ; c6
xs13 n13 c6 c6b vdd vss deskew_switched units=4     ; c6
xs14 n14 c6 c6b vdd vss deskew_switched units=4     ; c6
xs15 n15 c6 c6b vdd vss deskew_switched units=4     ; c6
xs16 n16 c6 c6b vdd vss deskew_switched units=4     ; c6
xs17 n17 c5 c5b vdd vss deskew_switched units=4     ; c5, 32 units over 8 stages
xs18 n18 c5 c5b vdd vss deskew_switched units=4     ; c5
xs19 n19 c5 c5b vdd vss deskew_switched units=4     ; c5
xs20 n20 c5 c5b vdd vss deskew_switched units=4     ; c5
xs21 n21 c5 c5b vdd vss deskew_switched units=4     ; c5
xs22 n22 c5 c5b vdd vss deskew_switched units=4     ; c5
xs23 n23 c5 c5b vdd vss deskew_switched units=4     ; c5
xs24 n24 c5 c5b vdd vss deskew_switched units=4     ; c5
xs25 n25 c4 c4b vdd vss deskew_switched units=4     ; c4, 16 units over 4 stages
xs26 n26 c4 c4b vdd vss deskew_switched units=4     ; c4
xs27 n27 c4 c4b vdd vss deskew_switched units=4     ; c4
xs28 n28 c4 c4b vdd vss deskew_switched units=4     ; c4
xs29 n29 c3 c3b vdd vss deskew_switched units=4     ; c3, 8 units over 2 stages
xs30 n30 c3 c3b vdd vss deskew_switched units=4     ; c3
xs31 n31 c2 c2b vdd vss deskew_switched units=2     ; c2, split over a rising and a falling stage
xs32 n32 c2 c2b vdd vss deskew_switched units=2     ; c2
xs33 n31 c1 c1b vdd vss deskew_switched units=1     ; c1, split likewise
xs34 n32 c1 c1b vdd vss deskew_switched units=1     ; c1
xs35 n31 c0 c0b vdd vss deskew_switched units=1     ; c0, one unit

* Output driver
xout n32 out vdd vss deskew_inverter wn=2u wp=4u  ; slicer clock pin and 100 um of wire in about 40 ps
cw_out out vss 15f                                ; 100 um to the slicer

.ends deskew_chain
