* 3 mm interposer channel and pads

* Line per 3 mm, odd mode
.param ch_r = 25          ; DC series resistance, ohm
.param ch_l = 0.75n       ; external inductance, skin branches add 0.16 nH at low frequency
.param ch_c = 0.91p       ; capacitance to the virtual ground between the lines
.param ch_g = 22.9u       ; dielectric conductance at 1 GHz, loss tangent 0.004
.param ch_sections = 20   ; pi sections, within 0.02 dB of 200 sections up to 20 GHz

* Pad and ESD
.param ch_cpad = 150f

* Skin effect network
* The R-L branches conduct at low frequency and open at 8 GHz and 30 GHz, so the
* resistance rises from ch_r towards ch_rhf.
.param ch_rhf = {2*ch_r}
.param ch_rbranch = {4*ch_r}
.param ch_lskin1 = {ch_rbranch/(2*3.14159265*8g)}
.param ch_lskin2 = {ch_rbranch/(2*3.14159265*30g)}

* Dielectric loss branch
* Set the series R of this branch from ch_g by the small-angle form, which is
* within 0.2 % at 1 GHz because its corner lies near 25 GHz.
.param ch_cdiel = {0.1*ch_c}
.param ch_rdiel = {ch_g/((2*3.14159265*1g)**2*ch_cdiel**2)}

.subckt channel_section a b
rhf a m {ch_rhf/ch_sections}
rsk1 a s1 {ch_rbranch/ch_sections}
lsk1 s1 m {ch_lskin1/ch_sections}
rsk2 a s2 {ch_rbranch/ch_sections}
lsk2 s2 m {ch_lskin2/ch_sections}
lext m b {ch_l/ch_sections}
ca a 0 {(ch_c-ch_cdiel)/(2*ch_sections)}
rda a da {2*ch_sections*ch_rdiel}
cda da 0 {ch_cdiel/(2*ch_sections)}
cb b 0 {(ch_c-ch_cdiel)/(2*ch_sections)}
rdb b db {2*ch_sections*ch_rdiel}
cdb db 0 {ch_cdiel/(2*ch_sections)}
.ends

* One line
* Keep the number of sections equal to ch_sections, because the element values
* are divided by it.
.subckt channel_line in out
x1 in n1 channel_section
x2 n1 n2 channel_section
x3 n2 n3 channel_section
x4 n3 n4 channel_section
x5 n4 n5 channel_section
x6 n5 n6 channel_section
x7 n6 n7 channel_section
x8 n7 n8 channel_section
x9 n8 n9 channel_section
x10 n9 n10 channel_section
x11 n10 n11 channel_section
x12 n11 n12 channel_section
x13 n12 n13 channel_section
x14 n13 n14 channel_section
x15 n14 n15 channel_section
x16 n15 n16 channel_section
x17 n16 n17 channel_section
x18 n17 n18 channel_section
x19 n18 n19 channel_section
x20 n19 out channel_section
.ends

* Differential pair
* The lines are not coupled. Each carries the odd-mode L and C, so differential
* signals are right and the common mode sees too much capacitance.
.subckt channel inp inn outp outn
xp inp outp channel_line
xn inn outn channel_line
.ends

* Pads
.subckt pads p n
cpad_p p 0 {ch_cpad}
cpad_n n 0 {ch_cpad}
.ends
