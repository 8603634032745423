* Driver predriver

.subckt txdrv_predriver inp inn ref_p ref_n gate_np gate_nn gate_pp gate_pn vdd vss

* Steer the tail
xm_in_p gate_np inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ; switches 0.9 mA fully at full CMOS swing
xm_in_n gate_nn inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ; matched to in_p
xm_tail tail ref_n vss vss sg13_lv_nmos w=72u l=0.3u ng=18 ; 18 units, 0.9 mA

* Load the pair
* Keep the load low, because the edge rate at these nodes turns every load and shift
* resistor mismatch into duty-cycle distortion at the pads.
xr_common vdd top vss rppd w=10u l=4.77u b=0 ; 130 ohm puts the NMOS gate high level near 0.95 V
xr_load_p top gate_np vss rppd w=4u l=6.05u b=0 ; 410 ohm, 0.37 V swing at 0.9 mA
xr_load_n top gate_nn vss rppd w=4u l=6.05u b=0 ; 410 ohm, matched

* Shift to the PMOS gate level
xr_shift_p gate_np gate_pp vss rppd w=1u l=11.4u b=0 ; 3 kohm, 0.45 V at 0.15 mA
xr_shift_n gate_nn gate_pn vss rppd w=1u l=11.4u b=0 ; 3 kohm, matched
xc_shift_p gate_np gate_pp cap_cmim w=16.3u l=16.3u ; 0.4 pF carries edges past the shift resistor
xc_shift_n gate_nn gate_pn cap_cmim w=16.3u l=16.3u ; 0.4 pF, matched
xm_sink_p gate_pp sink_bias vss vss sg13_lv_nmos w=36u l=1u ng=3 ; three diode fingers, 0.15 mA
xm_sink_n gate_pn sink_bias vss vss sg13_lv_nmos w=36u l=1u ng=3 ; matched to sink_p

* Bias the sinks
* Bias the sinks from their own long diode, because they must stay saturated with only
* 0.15 V across them when the PMOS gate is low at 1.14 V.
xm_sink_feed sink_bias ref_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; reference unit, 50 uA
xm_sink_diode sink_bias sink_bias vss vss sg13_lv_nmos w=12u l=1u ng=1 ; 4 uA/um, about 0.1 V saturation voltage
.ends
