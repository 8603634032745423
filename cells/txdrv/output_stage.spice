* Driver output stage

.subckt txdrv_output_stage gate_np gate_nn gate_pp gate_pn ref_p ref_n trim_p trim_n padp padn vdd vss

* Filter the upper source gate
* Feed the big source gate through a filter, because the top node kicks it through Cgd at
* every edge and ref_p also biases the tap shift and the reference amplifier.
xr_gate_filter ref_p ref_p_filtered vss rppd w=1u l=77.5u b=0 ; 20 kohm with 1.5 pF, 30 ns
xc_gate_filter ref_p_filtered vdd cap_cmim w=25.8u l=25.8u ; 1 pF plus the source gate

* Source the upper current
xm_source_p top ref_p_filtered vdd vdd sg13_lv_pmos w=304u l=0.3u ng=38 ; 38 units, 1.8 mA at 0.35 V Vsd at tt, centres VOD
xm_trim_p top trim_p vdd vdd sg13_lv_pmos w=90u l=0.13u ng=5 ; five CMFB diode fingers, about 0.65 mA at low overdrive

* Steer the upper current
* Tie each switch's well to top, so the switch has no body effect and top sits lower, which
* leaves the upper source its saturation voltage at ss, -20 C and 1.14 V.
xm_switch_pp padp gate_pp top top sg13_lv_pmos w=280u l=0.13u ng=56 ; 2.4 mA at 0.6 V Vsg, wide for the upper source's headroom
xm_switch_pn padn gate_pn top top sg13_lv_pmos w=280u l=0.13u ng=56 ; matched

* Steer the lower current
xm_switch_np padp gate_np bottom vss sg13_lv_nmos w=60u l=0.13u ng=12 ; 2.5 mA at 0.7 V Vgs
xm_switch_nn padn gate_nn bottom vss sg13_lv_nmos w=60u l=0.13u ng=12 ; matched

* Sink the lower current
xm_source_n bottom ref_n vss vss sg13_lv_nmos w=104u l=0.3u ng=26 ; 26 units, the trim carries the rest
xm_trim_n bottom trim_n vss vss sg13_lv_nmos w=67.5u l=0.13u ng=9 ; nine CMFB diode fingers, about 1.1 mA at low overdrive
.ends
