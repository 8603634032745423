* Driver output stage

.subckt txdrv_output_stage gate_np gate_nn gate_pp gate_pn ref_p ref_n trim_p trim_n padp padn vdd vss

* Filter the upper source gate
* Feed the big source gate through a filter, because the top node kicks it through Cgd at
* every edge and ref_p also biases the tap shift and the reference amplifier.
xr_gate_filter ref_p ref_p_filtered vss rppd w=1u l=77.5u b=0 ; 20 kohm with 1.5 pF, 30 ns
xc_gate_filter ref_p_filtered vdd cap_cmim w=25.8u l=25.8u ; 1 pF plus the source gate

* Source the upper current
* Keep the upper source on ref_p. A half-density copy through ref_n and a PMOS diode of its own
* gained 37 mV at ss_hot_rbcs_cwcs but carried 17 % more at ff_hot_high, where VOD reached
* 185 mV.
xm_source_p top ref_p_filtered vdd vdd sg13_lv_pmos w=312u l=0.3u ng=39 ; 39 units, 1.85 mA at tt
xm_trim_p top trim_p vdd vdd sg13_lv_pmos w=90u l=0.13u ng=5 ; five CMFB diode fingers, 0.69 mA at tt, 0.29 to 1.33 mA over the corners

* Steer the upper current
* Tie each switch's well to top, so the switch has no body effect and top sits lower. The on
* switches run in triode at most corners (both 37 mV below their vdss at tt), and only the
* sources and sinks must stay saturated.
xm_switch_pp padp gate_pp top top sg13_lv_pmos w=360u l=0.13u ng=72 ; 280 um left the upper source 29 mV with data at ss_hot_rbcs_cwcs
xm_switch_pn padn gate_pn top top sg13_lv_pmos w=360u l=0.13u ng=72 ; matched

* Steer the lower current
* Do not widen these switches further. Each step raises bottom, so the off switch leaks less
* when hot and VOD grows at ff_hot_high, where 80 um gave 173.7 mV.
xm_switch_np padp gate_np bottom vss sg13_lv_nmos w=70u l=0.13u ng=14 ; 60 um left the lower trim 47.8 mV at ss_hot_rbcs_cwcs
xm_switch_nn padn gate_nn bottom vss sg13_lv_nmos w=70u l=0.13u ng=14 ; matched

* Sink the lower current
xm_source_n bottom lower_bias vss vss sg13_lv_nmos w=208u l=0.3u ng=52 ; 26 units at half density, 1.28 mA at tt, 1.05 to 1.54 mA over the corners
xm_trim_n bottom trim_n vss vss sg13_lv_nmos w=67.5u l=0.13u ng=9 ; nine CMFB diode fingers, 1.31 mA at tt, 0.96 to 1.89 mA over the corners

* Bias the lower source
* Copy one reference unit into a diode of twice its width, so that the lower source runs at
* half the density of ref_n and its vdss leaves bottom 33 mV more at ss_hot_rbcs_cwcs.
xm_lower_feed lower_bias ref_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; reference unit, 50 uA
xm_lower_diode lower_bias lower_bias vss vss sg13_lv_nmos w=8u l=0.3u ng=2 ; two NMOS units, half density
.ends
