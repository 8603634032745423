* Common-mode feedback

.subckt txdrv_cmfb tap ref_shifted en enable_n ref_p ref_n gm_n trim_p trim_n vdd vss

* Shift tap up
* Keep the shift at 50 mV. With 0.15 V the pair source rose until pair_ref_n, whose drain sits
* at one NMOS Vgs, left saturation at ff and 1.26 V, and the trim currents grew with it.
xm_shift_tap sense_tap ref_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; reference unit, 50 uA
xr_shift_tap sense_tap tap vss rppd w=1u l=3.6u b=0 ; 1 kohm, same as the reference shift
xc_shift_tap sense_tap tap cap_cmim w=51.6u l=51.6u ; 4 pF bypass passes 96 % of the tap to the pair gate at 1 GHz

* Compare tap and reference
* Run two reference-side devices so that each trim node subtracts an exact copy of the
* reference-side current from the folded tap-side current.
xm_pair_tap fold sense_tap pair_source vss sg13_lv_nmos w=84u l=0.26u ng=12 ; 0.45 mA at gm/Id 15, 0.26 um for output resistance
xm_pair_ref_p trim_p ref_shifted pair_source vss sg13_lv_nmos w=84u l=0.26u ng=12 ; matched
xm_pair_ref_n trim_n ref_shifted pair_source vss sg13_lv_nmos w=84u l=0.26u ng=12 ; matched
xm_pair_tail pair_source tail_gate vss vss sg13_lv_nmos w=312u l=0.3u ng=52 ; 26 diode units, 1.3 mA at tt at a third of the old density

* Bias the tail
* Copy the tail from a reference unit rather than gm_n. With the constant-gm current the tail
* reached 2.2 mA at ff_hot_high, and the reference-side devices' parting current raised both
* trims until VOD left its 10 % margin.
xm_tail_feed tail_gate ref_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; reference unit, 50 uA
xm_tail_diode tail_gate tail_gate vss vss sg13_lv_nmos w=12u l=0.3u ng=2 ; low density, so the tail keeps its Vds at ss_hot_rbcs_cwcs

* Fold the tap side
* Keep the fold mirror short. Its diode carries three gates, and at 0.26 um their pole sat at
* 1.4 GHz in series with the trim nodes, where it set most of the loop's lag at 1 GHz.
* Each diode of the loop (fold and both trims) takes its own gate through a resistor and the
* mirror gates stay on its drain, so the diode looks inductive to the node above a few hundred
* MHz and cancels part of the node capacitance. No DC current flows in these resistors.
* Do not make them larger. On the lane load the loop passes -180 degrees near 1.7 GHz, and more
* peaking there takes away gain margin faster than it adds phase.
xm_fold fold fold_gate vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 ; 0.41 mA, minimum length for speed, wide so the tap device stays 60 mV above Vdsat at fs_hot
xr_peak_fold fold fold_gate vss rppd w=1u l=7.69u b=0 ; 2 kohm, 4 kohm left the extracted loop on the lane load 8.1 dB of gain margin at ff_cold
xm_fold_p trim_p fold vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 ; matched to fold
xm_fold_n trim_n fold vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12 ; matched to fold

* Set the upper trim level
xm_diode_p trim_p diode_gate_p vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 ; one finger of the five-finger upper trim
xr_peak_p trim_p diode_gate_p vss rppd w=1u l=7.69u b=0 ; 2 kohm, peaks the upper trim node with the gates of five fingers
xm_feed_p trim_p ref_n vss vss sg13_lv_nmos w=12u l=0.3u ng=3 ; three reference units, 150 uA

* Set the lower trim level
xm_diode_n trim_n diode_gate_n vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ; one finger of the nine-finger lower trim
xr_peak_n trim_n diode_gate_n vss rppd w=1u l=11.54u b=0 ; 3 kohm, 1.5 times the upper one for the smaller NMOS gate, less peaking for gain margin
xm_feed_n trim_n ref_p vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6 ; three reference units, 150 uA

* Clamp in idle
xm_off_p trim_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clamp only
xm_off_n trim_n enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clamp only
xm_off_tail tail_gate enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clamp only
.ends
