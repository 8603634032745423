Driver operating point with the lane load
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

* Idle lane on its own supply
vsup_idle vdd_idle 0 {vdd}
xtie_idle idle vdd 0 sg13g2_tielo
xdut_idle one zero idle vref padp_idle padn_idle vdd_idle 0 txdrv
xpads_tx_idle padp_idle padn_idle pads
xline_idle padp_idle padn_idle farp_idle farn_idle channel
xpads_rx_idle farp_idle farn_idle pads
xr_far_p_idle farp_idle fartap_idle 0 rppd w=10u l=1.65u b=0
xr_far_n_idle farn_idle fartap_idle 0 rppd w=10u l=1.65u b=0
xc_far_idle fartap_idle 0 cap_cmim w=25.8u l=25.8u

.control
op

* Pad figures for both bits
let vod_one = 1000*abs(v(padp_one) - v(padn_one))
let vcm_one = 1000*abs((v(padp_one) + v(padn_one))/2 - 0.6)
let vod_zero = 1000*abs(v(padp_zero) - v(padn_zero))
let vcm_zero = 1000*abs((v(padp_zero) + v(padn_zero))/2 - 0.6)
echo "vod_mv = $&vod_one"
echo "vcm_error_mv = $&vcm_one"
echo "vod_mv = $&vod_zero"
echo "vcm_error_mv = $&vcm_zero"

* Supply current, enabled and idle
let supply_ma = -1000*i(vsup)/2
let idle_supply_ua = -1e6*i(vsup_idle)
echo "supply_ma = $&supply_ma"
echo "idle_supply_ua = $&idle_supply_ua"
.endc
.end
