* Forwarded clock receiver

.include clkrx/parts.spice

.subckt clkrx padp padn en vref ckp ckn vdd vss

* Termination
xrtp padp tap vss rppd w=10u l=1.6u b=0     ; 50 ohm half, 10 um wide for current and matching
xrtn tap padn vss rppd w=10u l=1.6u b=0     ; 50 ohm half
xctap tap vss cap_cmim w=20u l=20u          ; 600 fF holds the centre tap at high frequency
cw_pad padp vss 5f                          ; 30 um from the pad
cw_padn padn vss 5f                         ; 30 um from the pad

* Level shift to 0.85 V
* The dividers pull 25 uA from vdd into each pad, which the far-end driver absorbs.
xrlp padp gp vss rppd w=0.5u l=19.2u b=0    ; 10 k, lower leg
xrhp gp vdd vss rppd w=0.5u l=27u b=0       ; 14 k, upper leg, 0.42 of 0.6 V above the line
xclp padp gp cap_cmim w=7.5u l=7.5u         ; 84 fF, C times R equal to the upper leg
xchp gp vdd cap_cmim w=5.9u l=5.9u          ; 52 fF plus the pair's gate makes 60 fF
xrln padn gn vss rppd w=0.5u l=19.2u b=0    ; 10 k, lower leg
xrhn gn vdd vss rppd w=0.5u l=27u b=0       ; 14 k, upper leg
xcln padn gn cap_cmim w=7.5u l=7.5u         ; 84 fF, matches the padp side
xchn gn vdd cap_cmim w=5.9u l=5.9u          ; 52 fF, matches the padp side

* Enable and bias
xenb en enb vdd vss clkrx_inverter wn=0.5u wp=1u   ; static control
xmsw bref enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; switch, 50 mV drop at 40 uA
xrb bref bias vss rppd w=0.5u l=24u b=0            ; 12.5 k sets 40 uA
xmb bias bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; reference diode, long L for matching
xmoff bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the tails off when disabled

* First gain stage
xmt1 tail1 bias vss vss sg13_lv_nmos w=9u l=0.5u ng=3   ; 4.5 times the diode, 180 uA
xm1p s1n gp tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4    ; gm/Id near 11 at 90 uA
xm1n s1p gn tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4    ; matches xm1p
xr1p s1n vdd vss rppd w=1u l=13.6u b=0                 ; 3.6 k, gain about 3
xr1n s1p vdd vss rppd w=1u l=13.6u b=0                 ; 3.6 k
cw_s1p s1p vss 3f                                      ; local wire
cw_s1n s1n vss 3f                                      ; local wire

* Second gain stage
xmt2 tail2 bias vss vss sg13_lv_nmos w=9u l=0.5u ng=3   ; 4.5 times the diode, 180 uA
xm2p s2p s1n tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4   ; same as the first pair
xm2n s2n s1p tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4   ; matches xm2p
xr2p s2p vdd vss rppd w=1u l=13.6u b=0                 ; 3.6 k, 0.65 V peak to peak a side
xr2n s2n vdd vss rppd w=1u l=13.6u b=0                 ; 3.6 k
cw_s2p s2p vss 3f                                      ; local wire
cw_s2n s2n vss 3f                                      ; local wire

* CML to CMOS
xconvp s2p s2n bias en convp railp vdd vss clkrx_converter  ; railp high when padp is above padn
xconvn s2n s2p bias en convn railn vdd vss clkrx_converter  ; same circuit, inputs swapped

* Keepers between the two sides
* Each weak cross-coupled pair pulls the two sides back to complementary edges, which cancels the
* converters' shared duty error. A 1 um pair at conv held both converters still at ss_hot.
xkeepconv convp convn en vdd vss clkrx_keeper wn=0.4u wp=0.8u wf=2u  ; weak against the 60 uA converters
xkeeprail railp railn en vdd vss clkrx_keeper wn=1u wp=2u wf=4u    ; half the strength of the enable gates

* Output drivers
xdrvp railp ckp vdd vss clkrx_driver  ; high when padp is above padn
xdrvn railn ckn vdd vss clkrx_driver  ; matches xdrvp

.ends clkrx
