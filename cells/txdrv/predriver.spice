* Driver predriver

.subckt txdrv_predriver inp inn ref_p ref_n gate_np gate_nn gate_pp gate_pn vdd vss

* Steer the tail
xm_in_p gate_np inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ; switches 0.9 mA fully at full CMOS swing
xm_in_n gate_nn inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ; matched to in_p
xm_tail tail tail_bias vss vss sg13_lv_nmos w=216u l=1u ng=18 ; 18 tail diode units, 0.93 mA at tt

* Load the pair
* Keep the load low, because the edge rate at these nodes turns every load and shift
* resistor mismatch into duty-cycle distortion at the pads.
xr_common vdd top vss rppd w=10u l=2.2u b=0 ; 63 ohm puts the NMOS gate high level near 1.04 V at tt
xr_load_p top gate_np vss rppd w=4u l=6.05u b=0 ; 410 ohm, 0.37 V swing at 0.9 mA
xr_load_n top gate_nn vss rppd w=4u l=6.05u b=0 ; 410 ohm, matched

* Shift to the PMOS gate level
xr_shift_p gate_np gate_pp vss rppd w=1u l=11.1u b=0 ; 2.9 kohm, 0.43 V at 0.15 mA, centres the PMOS gate between sink and source headroom
xr_shift_n gate_nn gate_pn vss rppd w=1u l=11.1u b=0 ; 2.9 kohm, matched
xc_shift_p gate_np gate_pp cap_cmim w=23u l=23u ; 0.8 pF carries edges past the shift resistor, 1.4 pF gave 16 ps DCD at ss_hot
xc_shift_n gate_nn gate_pn cap_cmim w=23u l=23u ; 0.8 pF, matched
xm_sink_p gate_pp sink_bias vss vss sg13_lv_nmos w=72u l=0.3u ng=6 ; three diode units, 0.15 mA at low overdrive
xm_sink_n gate_pn sink_bias vss vss sg13_lv_nmos w=72u l=0.3u ng=6 ; matched to sink_p

* Bias the sinks
* Bias the sinks at low overdrive, because they must stay saturated under the low PMOS gate.
* Their saturation voltage does not fall below about 0.16 V at 110 C, however wide they are.
xm_sink_feed sink_bias ref_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; reference unit, 50 uA
xm_sink_diode sink_bias sink_bias vss vss sg13_lv_nmos w=24u l=0.3u ng=2 ; 2 uA/um, 0.13 V saturation voltage at tt

* Bias the tail
* Copy the tail from a long diode of its own rather than ref_n, so that the tail current, which
* sets every gate level, changes less between the corners.
xm_tail_feed tail_bias ref_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; reference unit, 50 uA
xm_tail_diode tail_bias tail_bias vss vss sg13_lv_nmos w=12u l=1u ng=1 ; long, so the tail copies it across the corners
.ends
