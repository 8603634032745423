* Driver output stage

.subckt txdrv_output_stage gate_np gate_nn gate_pp gate_pn ref_p ref_n trim_p trim_n padp padn vdd vss

* Filter the upper source gate
* Feed the big source gate through a filter, because the top node kicks it through Cgd at
* every edge and ref_p also biases the tap shift and the reference amplifier.
xr_gate_filter ref_p ref_p_filtered vss rppd w=1u l=77.5u b=0 ; 20 kohm with 1.5 pF, 30 ns
xc_gate_filter ref_p_filtered vdd cap_cmim w=25.8u l=25.8u ; 1 pF plus the source gate

* Source the upper current
xm_source_p top ref_p_filtered vdd vdd sg13_lv_pmos w=352u l=0.3u ng=44 ; 44 units, 2.0 mA at 0.24 V Vsd
xm_trim_p top trim_p vdd vdd sg13_lv_pmos w=90u l=0.13u ng=5 ; five CMFB diode fingers, about 0.65 mA at low overdrive

* Steer the upper current
xm_switch_pp padp gate_pp top vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; 2.5 mA at 0.8 V Vsg
xm_switch_pn padn gate_pn top vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; matched

* Steer the lower current
xm_switch_np padp gate_np bottom vss sg13_lv_nmos w=60u l=0.13u ng=12 ; 2.5 mA at 0.7 V Vgs
xm_switch_nn padn gate_nn bottom vss sg13_lv_nmos w=60u l=0.13u ng=12 ; matched

* Sink the lower current
xm_source_n bottom ref_n vss vss sg13_lv_nmos w=140u l=0.3u ng=35 ; 35 units, 1.6 mA at 0.25 V Vds
xm_trim_n bottom trim_n vss vss sg13_lv_nmos w=67.5u l=0.13u ng=9 ; nine CMFB diode fingers, about 1.1 mA at low overdrive
.ends
