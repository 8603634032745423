Driver device operating point with the lane load
.include benches/lib/channel.spice

* Supplies
vsup vdd 0 {vdd}

* Reference behind 5 kohm
vref_source vref_raw 0 0.6
rref_source vref_raw vref 5k

* Enable and static bits
xtie_en en vdd 0 sg13g2_tiehi
xtie_one one vdd 0 sg13g2_tiehi
xtie_zero zero vdd 0 sg13g2_tielo

* Lane with a one
xdut_one one zero en vref padp_one padn_one vdd 0 txdrv
xpads_tx_one padp_one padn_one pads
xline_one padp_one padn_one farp_one farn_one channel
xpads_rx_one farp_one farn_one pads
xr_far_p_one farp_one fartap_one 0 rppd w=10u l=1.65u b=0
xr_far_n_one farn_one fartap_one 0 rppd w=10u l=1.65u b=0
xc_far_one fartap_one 0 cap_cmim w=25.8u l=25.8u

* Lane with a zero
xdut_zero zero one en vref padp_zero padn_zero vdd 0 txdrv
xpads_tx_zero padp_zero padn_zero pads
xline_zero padp_zero padn_zero farp_zero farn_zero channel
xpads_rx_zero farp_zero farn_zero pads
xr_far_p_zero farp_zero fartap_zero 0 rppd w=10u l=1.65u b=0
xr_far_n_zero farn_zero fartap_zero 0 rppd w=10u l=1.65u b=0
xc_far_zero fartap_zero 0 cap_cmim w=25.8u l=25.8u

.control
op

* Stack voltages with a one
let source_p_vsd_mv = 1000*(v(vdd) - v(xdut_one.xoutput.top))
let switch_p_vsd_mv = 1000*(v(xdut_one.xoutput.top) - v(padp_one))
let switch_n_vds_mv = 1000*(v(padn_one) - v(xdut_one.xoutput.bottom))
let source_n_vds_mv = 1000*v(xdut_one.xoutput.bottom)
echo "source_p_vsd_mv = $&source_p_vsd_mv"
echo "switch_p_vsd_mv = $&switch_p_vsd_mv"
echo "switch_n_vds_mv = $&switch_n_vds_mv"
echo "source_n_vds_mv = $&source_n_vds_mv"

* Headroom of every source, sink and tail in both lanes
* Subtract each device's own vdss, the drain saturation voltage that the kit's PSP model
* reports as a positive number for both device types, from its Vds or Vsd. Print each figure
* once for each lane, because under mismatch either bit can be the worse one. The sink under
* the low PMOS gate is the tight one of the two sinks, and the switch figures are those of the
* on switches.
let top_one = v(xdut_one.xoutput.top)
let bottom_one = v(xdut_one.xoutput.bottom)
let source_p_vsd_one = 1000*(v(vdd) - top_one)
let switch_p_vsd_one = 1000*(top_one - v(padp_one))
let switch_n_vds_one = 1000*(v(padn_one) - bottom_one)
let source_n_vds_one = 1000*bottom_one
let upper_source_one = source_p_vsd_one - 1000*@n.xdut_one.xoutput.xm_source_p.nsg13_lv_pmos[vdss]
let upper_trim_one = source_p_vsd_one - 1000*@n.xdut_one.xoutput.xm_trim_p.nsg13_lv_pmos[vdss]
let lower_source_one = source_n_vds_one - 1000*@n.xdut_one.xoutput.xm_source_n.nsg13_lv_nmos[vdss]
let lower_trim_one = source_n_vds_one - 1000*@n.xdut_one.xoutput.xm_trim_n.nsg13_lv_nmos[vdss]
let sink_p_one = 1000*(v(xdut_one.gate_pp) - @n.xdut_one.xpredriver.xm_sink_p.nsg13_lv_nmos[vdss])
let sink_n_one = 1000*(v(xdut_one.gate_pn) - @n.xdut_one.xpredriver.xm_sink_n.nsg13_lv_nmos[vdss])
let predriver_tail_one = 1000*(v(xdut_one.xpredriver.tail) - @n.xdut_one.xpredriver.xm_tail.nsg13_lv_nmos[vdss])
let cmfb_tail_one = 1000*(v(xdut_one.xcmfb.pair_source) - @n.xdut_one.xcmfb.xm_pair_tail.nsg13_lv_nmos[vdss])
let switch_p_one = switch_p_vsd_one - 1000*@n.xdut_one.xoutput.xm_switch_pp.nsg13_lv_pmos[vdss]
let switch_n_one = switch_n_vds_one - 1000*@n.xdut_one.xoutput.xm_switch_nn.nsg13_lv_nmos[vdss]
let headroom_upper_one = min(upper_source_one, upper_trim_one)
let headroom_lower_one = min(lower_source_one, lower_trim_one)
let headroom_sink_one = min(sink_p_one, sink_n_one)
echo "headroom_upper_mv = $&headroom_upper_one"
echo "headroom_lower_mv = $&headroom_lower_one"
echo "headroom_sink_mv = $&headroom_sink_one"
echo "headroom_predriver_tail_mv = $&predriver_tail_one"
echo "headroom_cmfb_tail_mv = $&cmfb_tail_one"
echo "switch_p_saturation_mv = $&switch_p_one"
echo "switch_n_saturation_mv = $&switch_n_one"
let top_zero = v(xdut_zero.xoutput.top)
let bottom_zero = v(xdut_zero.xoutput.bottom)
let source_p_vsd_zero = 1000*(v(vdd) - top_zero)
let switch_p_vsd_zero = 1000*(top_zero - v(padn_zero))
let switch_n_vds_zero = 1000*(v(padp_zero) - bottom_zero)
let source_n_vds_zero = 1000*bottom_zero
let upper_source_zero = source_p_vsd_zero - 1000*@n.xdut_zero.xoutput.xm_source_p.nsg13_lv_pmos[vdss]
let upper_trim_zero = source_p_vsd_zero - 1000*@n.xdut_zero.xoutput.xm_trim_p.nsg13_lv_pmos[vdss]
let lower_source_zero = source_n_vds_zero - 1000*@n.xdut_zero.xoutput.xm_source_n.nsg13_lv_nmos[vdss]
let lower_trim_zero = source_n_vds_zero - 1000*@n.xdut_zero.xoutput.xm_trim_n.nsg13_lv_nmos[vdss]
let sink_p_zero = 1000*(v(xdut_zero.gate_pp) - @n.xdut_zero.xpredriver.xm_sink_p.nsg13_lv_nmos[vdss])
let sink_n_zero = 1000*(v(xdut_zero.gate_pn) - @n.xdut_zero.xpredriver.xm_sink_n.nsg13_lv_nmos[vdss])
let predriver_tail_zero = 1000*(v(xdut_zero.xpredriver.tail) - @n.xdut_zero.xpredriver.xm_tail.nsg13_lv_nmos[vdss])
let cmfb_tail_zero = 1000*(v(xdut_zero.xcmfb.pair_source) - @n.xdut_zero.xcmfb.xm_pair_tail.nsg13_lv_nmos[vdss])
let switch_p_zero = switch_p_vsd_zero - 1000*@n.xdut_zero.xoutput.xm_switch_pn.nsg13_lv_pmos[vdss]
let switch_n_zero = switch_n_vds_zero - 1000*@n.xdut_zero.xoutput.xm_switch_np.nsg13_lv_nmos[vdss]
let headroom_upper_zero = min(upper_source_zero, upper_trim_zero)
let headroom_lower_zero = min(lower_source_zero, lower_trim_zero)
let headroom_sink_zero = min(sink_p_zero, sink_n_zero)
echo "headroom_upper_mv = $&headroom_upper_zero"
echo "headroom_lower_mv = $&headroom_lower_zero"
echo "headroom_sink_mv = $&headroom_sink_zero"
echo "headroom_predriver_tail_mv = $&predriver_tail_zero"
echo "headroom_cmfb_tail_mv = $&cmfb_tail_zero"
echo "switch_p_saturation_mv = $&switch_p_zero"
echo "switch_n_saturation_mv = $&switch_n_zero"

* Reference amplifier tail
let reference_tail_mv = 1000*(v(vdd) - v(xdut_one.xbias.amp_source))
let headroom_reference_tail_mv = reference_tail_mv - 1000*@n.xdut_one.xbias.xm_amp_tail.nsg13_lv_pmos[vdss]
let reference_tail_ua = 1e6*abs(@n.xdut_one.xbias.xm_amp_tail.nsg13_lv_pmos[ids])
echo "headroom_reference_tail_mv = $&headroom_reference_tail_mv"
echo "reference_tail_ua = $&reference_tail_ua"

* Switch gate levels
let gate_n_high_mv = 1000*v(xdut_one.gate_nn)
let gate_n_low_mv = 1000*v(xdut_one.gate_np)
let gate_p_high_mv = 1000*v(xdut_one.gate_pn)
let gate_p_low_mv = 1000*v(xdut_one.gate_pp)
echo "gate_n_high_mv = $&gate_n_high_mv"
echo "gate_n_low_mv = $&gate_n_low_mv"
echo "gate_p_high_mv = $&gate_p_high_mv"
echo "gate_p_low_mv = $&gate_p_low_mv"

* Off-side switch current
let leak_p_pct = 100*abs(@n.xdut_one.xoutput.xm_switch_pn.nsg13_lv_pmos[ids])/abs(@n.xdut_one.xoutput.xm_switch_pp.nsg13_lv_pmos[ids])
let leak_n_pct = 100*abs(@n.xdut_one.xoutput.xm_switch_np.nsg13_lv_nmos[ids])/abs(@n.xdut_one.xoutput.xm_switch_nn.nsg13_lv_nmos[ids])
echo "leak_p_pct = $&leak_p_pct"
echo "leak_n_pct = $&leak_n_pct"

* Input pairs at the line common mode
let cmfb_tail_vds_mv = 1000*v(xdut_one.xcmfb.pair_source)
let cmfb_pair_gm_over_id = @n.xdut_one.xcmfb.xm_pair_tap.nsg13_lv_nmos[gm]/abs(@n.xdut_one.xcmfb.xm_pair_tap.nsg13_lv_nmos[ids])
let reference_tail_vsd_mv = 1000*(v(vdd) - v(xdut_one.xbias.amp_source))
let reference_pair_gm_over_id = @n.xdut_one.xbias.xm_amp_ref.nsg13_lv_pmos[gm]/abs(@n.xdut_one.xbias.xm_amp_ref.nsg13_lv_pmos[ids])
let reference_pair_vsd_mv = 1000*(v(xdut_one.xbias.amp_source) - max(v(xdut_one.xbias.amp_mirror), v(xdut_one.xbias.amp_out)))
echo "cmfb_tail_vds_mv = $&cmfb_tail_vds_mv"
echo "cmfb_pair_gm_over_id = $&cmfb_pair_gm_over_id"
echo "reference_tail_vsd_mv = $&reference_tail_vsd_mv"
echo "reference_pair_gm_over_id = $&reference_pair_gm_over_id"
echo "reference_pair_vsd_mv = $&reference_pair_vsd_mv"

* Device currents with a one
let source_p_ma = 1000*abs(@n.xdut_one.xoutput.xm_source_p.nsg13_lv_pmos[ids])
let trim_p_ma = 1000*abs(@n.xdut_one.xoutput.xm_trim_p.nsg13_lv_pmos[ids])
let source_n_ma = 1000*abs(@n.xdut_one.xoutput.xm_source_n.nsg13_lv_nmos[ids])
let trim_n_ma = 1000*abs(@n.xdut_one.xoutput.xm_trim_n.nsg13_lv_nmos[ids])
let trim_p_nominal_ma = 5000*abs(@n.xdut_one.xcmfb.xm_diode_p.nsg13_lv_pmos[ids])
let trim_n_nominal_ma = 9000*abs(@n.xdut_one.xcmfb.xm_diode_n.nsg13_lv_nmos[ids])
let predriver_tail_ma = 1000*abs(@n.xdut_one.xpredriver.xm_tail.nsg13_lv_nmos[ids])
let sink_ua = 1e6*abs(@n.xdut_one.xpredriver.xm_sink_p.nsg13_lv_nmos[ids])
let cmfb_tail_ma = 1000*abs(@n.xdut_one.xcmfb.xm_pair_tail.nsg13_lv_nmos[ids])
let start_pull_ua = 1e6*abs(@n.xdut_one.xbias.xm_start_pull.nsg13_lv_nmos[ids])
echo "source_p_ma = $&source_p_ma"
echo "trim_p_ma = $&trim_p_ma"
echo "source_n_ma = $&source_n_ma"
echo "trim_n_ma = $&trim_n_ma"
echo "trim_p_nominal_ma = $&trim_p_nominal_ma"
echo "trim_n_nominal_ma = $&trim_n_nominal_ma"
echo "predriver_tail_ma = $&predriver_tail_ma"
echo "sink_ua = $&sink_ua"
echo "cmfb_tail_ma = $&cmfb_tail_ma"
echo "start_pull_ua = $&start_pull_ua"
.endc
.end
