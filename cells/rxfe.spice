* Receiver front end

.subckt rxfe padp padn en vref outp outn vdd vss

* Line termination
xrtp padp tap vss rppd w=6u l=0.89u b=0 ; 50 ohm half, 6 um wide for current and matching
xrtn padn tap vss rppd w=6u l=0.89u b=0 ; 50 ohm half, same shape as the other half
xctap tap vss cap_cmim w=36u l=36u ; 2 pF, 80 ohm at 1 GHz, loads the common mode at high frequency only
cw_padp padp vss 10f ; 60 um route from pad
cw_padn padn vss 10f ; 60 um route from pad

* Enable
xmeni enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic inverter, no load to speak of
xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic inverter, no load to speak of
xmtop top enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 20 mV drop at 40 uA, shared so its spread is common mode

* Level shift dividers
* The gates sit 0.45 of the way from the pad to vdd, 0.86 V at a 0.6 V line and 1.2 V.
* The pair offset counts 1.8 times at the pad, so the pair is large.
* Cb across the lower resistor and Ct to ground keep the high-frequency ratio equal to the DC ratio.
xrtopp top gp vss rppd w=1u l=62u b=0 ; 16 kohm, 20 uA from vdd into each pad
xrbotp gp padp vss rppd w=1u l=51u b=0 ; 13.2 kohm, sets the 0.45 shift ratio
xcbp gp padp cap_cmim w=12u l=12u ; 216 fF, Cb Rb equals (Ct + Cgate) Rt with 150 fF of gate and Miller
xctp gp vss cap_cmim w=4.5u l=4.5u ; 30 fF, trims the ratio without loading the pad much
xrtopn top gn vss rppd w=1u l=62u b=0 ; matched to the p side
xrbotn gn padn vss rppd w=1u l=51u b=0 ; matched to the p side
xcbn gn padn cap_cmim w=12u l=12u ; matched to the p side
xctn gn vss cap_cmim w=4.5u l=4.5u ; matched to the p side

* Bias reference
xmrefs refs enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; switch, 45 mV drop at 45 uA
xrref refs nbias vss rppd w=1u l=54u b=0 ; 14 kohm, 45 uA, tracks the load resistors
xmref nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; mirror input, long L for matching
xmoff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pulls the mirror off when disabled

* Preamp
xmtail tail nbias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ; 10 x reference, 450 uA
xm1 outn gp tail vss sg13_lv_nmos w=32u l=0.35u ng=8 ; 11 um2, and L long against the 2 nm spread of L
xm2 outp gn tail vss sg13_lv_nmos w=32u l=0.35u ng=8 ; matched to xm1
xrlp vdd outp vss rppd w=4u l=27.5u b=0 ; 1.8 kohm, 0.4 V drop, 4 um wide to hold the width spread to 0.25 %
xrln vdd outn vss rppd w=4u l=27.5u b=0 ; 1.8 kohm, matched to xrlp
cw_outp outp vss 5f ; 30 um route to both slicers
cw_outn outn vss 5f ; 30 um route to both slicers

.ends rxfe
