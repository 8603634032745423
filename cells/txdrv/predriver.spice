* Driver predriver

.subckt txdrv_predriver inp inn ref_p ref_n gate_np gate_nn gate_pp gate_pn vdd vss

* Steer the tail
xm_in_p gate_np inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ; switches 0.9 mA fully at full CMOS swing
xm_in_n gate_nn inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ; matched to in_p
xm_tail tail tail_bias vss vss sg13_lv_nmos w=432u l=0.5u ng=36 ; nine diode widths, 0.97 mA at tt, a quarter of the old density for its Vds at ss_hot

* Load the pair
* Keep the load low, because the edge rate at these nodes turns every load and shift
* resistor mismatch into duty-cycle distortion at the pads.
xr_common vdd top vss rppd w=10u l=2.2u b=0 ; 63 ohm puts the NMOS gate high level near 1.04 V at tt
xr_load_p top gate_np vss rppd w=4u l=5.61u b=0 ; 380 ohm, 0.31 V between the gate levels at tt
xr_load_n top gate_nn vss rppd w=4u l=5.61u b=0 ; 380 ohm, matched

* Shift to the PMOS gate level
* Shift with an NMOS diode, so that the low PMOS gate level falls where the NMOS Vt is high
* (slow and cold, where the upper source needs Vsg) and rises where it is low (hot, where the
* sinks' vdss is highest). A resistor shift moved that level the other way by 90 mV between
* ss_cold_rbcs_cwcs and ff_hot_low. The smaller swing of the 380 ohm loads lets both off
* switches leak more when hot, which holds VOD at ff_hot_high, and the narrower diodes give the
* upper source back the level that the smaller swing takes.
xm_shift_p gate_np gate_np gate_pp vss sg13_lv_nmos w=21u l=0.13u ng=7 ; 0.48 V at the low level at tt, 28 um left the upper source 32 mV with data
xm_shift_n gate_nn gate_nn gate_pn vss sg13_lv_nmos w=21u l=0.13u ng=7 ; matched
xc_shift_p gate_np gate_pp cap_cmim w=23u l=23u ; 0.8 pF carries edges past the diode, 1.4 pF gave 16 ps DCD at ss_hot
xc_shift_n gate_nn gate_pn cap_cmim w=23u l=23u ; 0.8 pF, matched
xr_span gate_pp gate_pn vss rppd w=1u l=12.3u b=0 ; 3.2 kohm trims the PMOS swing so the off switch leaks 1 to 14 % when hot
xm_sink_p gate_pp sink_bias vss vss sg13_lv_nmos w=60u l=0.3u ng=5 ; 2.5 diode units, 0.12 mA at low overdrive
xm_sink_n gate_pn sink_bias vss vss sg13_lv_nmos w=60u l=0.3u ng=5 ; matched to sink_p

* Bias the sinks
* Bias the sinks at low overdrive, because they must stay saturated under the low PMOS gate.
* Their vdss does not fall below about 0.16 V at 110 C, however wide they are.
xm_sink_feed sink_bias ref_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; reference unit, 50 uA
xm_sink_diode sink_bias sink_bias vss vss sg13_lv_nmos w=24u l=0.3u ng=2 ; 2 uA/um, 0.13 V saturation voltage at tt

* Bias the tail
* Copy the tail from a long diode of its own rather than ref_n, so that the tail current, which
* sets every gate level, changes less between the corners.
xm_tail_feed tail_bias ref_p vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4 ; two reference units, 100 uA, halves the spread of the gate levels
xm_tail_diode tail_bias tail_bias vss vss sg13_lv_nmos w=48u l=0.5u ng=4 ; long, so the tail copies it across the corners
.ends
