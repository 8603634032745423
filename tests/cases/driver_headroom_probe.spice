* Driver hierarchy with every headroom device at a fixed bias
.param top=0.9 bottom=0.25 gate_low=0.2 gate_high=0.45 amp_source=0.95

vsup vdd 0 {vdd}
vpadp padp_one 0 0.66
vpadn padn_one 0 0.54
vpadp_zero padp_zero 0 0.54
vpadn_zero padn_zero 0 0.66

* Output stage
* The upper source and trim share top, the lower source and trim share bottom. The trims run at
* a lower overdrive than the sources, so the sources set the smaller headroom.
.subckt case_output vdd
vtop top 0 {top}
vbottom bottom 0 {bottom}
vgate_source_p gate_source_p 0 {vdd - 0.7}
vgate_trim_p gate_trim_p 0 {vdd - 0.6}
vgate_source_n gate_source_n 0 0.65
vgate_trim_n gate_trim_n 0 0.55
xm_source_p top gate_source_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xm_trim_p top gate_trim_p vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1
xm_source_n bottom gate_source_n 0 0 sg13_lv_nmos w=4u l=0.3u ng=1
xm_trim_n bottom gate_trim_n 0 0 sg13_lv_nmos w=7.5u l=0.13u ng=1
xm_switch_pp top 0 top top sg13_lv_pmos w=1u l=0.13u ng=1
xm_switch_pn top 0 top top sg13_lv_pmos w=1u l=0.13u ng=1
xm_switch_np bottom vdd bottom 0 sg13_lv_nmos w=1u l=0.13u ng=1
xm_switch_nn bottom vdd bottom 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* Predriver sinks
.subckt case_predriver gate_pp gate_pn
vsink_bias sink_bias 0 0.45
xm_sink_p gate_pp sink_bias 0 0 sg13_lv_nmos w=12u l=0.3u ng=1
xm_sink_n gate_pn sink_bias 0 0 sg13_lv_nmos w=12u l=0.3u ng=1
vtail tail 0 0.3
xm_tail tail sink_bias 0 0 sg13_lv_nmos w=12u l=0.3u ng=1
.ends

* CMFB tail
.subckt case_cmfb
vpair_source pair_source 0 0.3
xm_pair_tail pair_source 0 0 0 sg13_lv_nmos w=12u l=0.3u ng=1
.ends

* Reference amplifier tail
.subckt case_bias vdd
vamp_source amp_source 0 {amp_source}
vamp_bias amp_bias 0 {vdd - 0.75}
xm_amp_tail amp_source amp_bias vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1
.ends

.subckt case_driver vdd
vgate_pp gate_pp 0 {gate_low}
vgate_pn gate_pn 0 {gate_high}
xoutput vdd case_output
xpredriver gate_pp gate_pn case_predriver
xbias vdd case_bias
xcmfb case_cmfb
.ends

xdut_one vdd case_driver
xdut_zero vdd case_driver
