* Driver source termination

.subckt txdrv_termination padp padn tap vss

* Split the termination
xr_p padp tap vss rppd w=10u l=1.65u b=0 ; 50 ohm, 10 um wide for 1.5 mA and matching
xr_n padn tap vss rppd w=10u l=1.65u b=0 ; 50 ohm, same geometry as the other half

* Hold the centre tap
xc_tap1 tap vss cap_cmim w=57.7u l=57.7u ; 5 pF, one of two for the specification's 10 pF
xc_tap2 tap vss cap_cmim w=57.7u l=57.7u ; 5 pF
.ends
