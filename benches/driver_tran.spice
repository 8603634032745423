Driver power-up with the lane load
.include benches/lib/channel.spice

* Supplies
* The dc values serve the operating point, and the ramps serve the power-up run, which starts
* from zero with uic.
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* Reference behind 5 kohm
vref_source vref_raw 0 dc 0.6 pwl(0 0 100n 0.6)
rref_source vref_raw vref 5k

* Enable after the supply
ven_source en_raw 0 dc {vdd} pwl(0 0 150n 0 160n {vdd})
xen_buffer en en_raw vdd 0 sg13g2_buf_2

* Static bits
xtie_one one vdd 0 sg13g2_tiehi
xtie_zero zero vdd 0 sg13g2_tielo

* Driver and lane load
xdut one zero en vref padp padn vdd 0 txdrv
xpads_tx padp padn pads
xline padp padn farp farn channel
xpads_rx farp farn pads
xr_far_p farp fartap 0 rppd w=10u l=1.65u b=0
xr_far_n farn fartap 0 rppd w=10u l=1.65u b=0
xc_far fartap 0 cap_cmim w=25.8u l=25.8u

.control
op

* Keep the operating point
let op_vod = 1000*(v(padp) - v(padn))
let op_common = 500*(v(padp) + v(padn))
let op_ref_p = 1000*v(xdut.ref_p)
let op_trim_p = 1000*v(xdut.trim_p)
let op_trim_n = 1000*v(xdut.trim_n)

* Power up from zero
tran 1n 2u 0 5n uic

* Settled state at the end of the run
let pad_vod = 1000*(v(padp) - v(padn))
let pad_common = 500*(v(padp) + v(padn))
let ref_p_mv = 1000*v(xdut.ref_p)
let trim_p_mv = 1000*v(xdut.trim_p)
let trim_n_mv = 1000*v(xdut.trim_n)
meas tran end_vod avg pad_vod from=1.9u to=2u > /dev/null
meas tran end_common avg pad_common from=1.9u to=2u > /dev/null
meas tran end_ref_p avg ref_p_mv from=1.9u to=2u > /dev/null
meas tran end_trim_p avg trim_p_mv from=1.9u to=2u > /dev/null
meas tran end_trim_n avg trim_n_mv from=1.9u to=2u > /dev/null
let vod_mv = abs(end_vod)
let vcm_error_mv = abs(end_common - 600)
echo "vod_mv = $&vod_mv"
echo "vcm_error_mv = $&vcm_error_mv"

* Distance from the operating point
let powerup_vod_shift_mv = abs(end_vod - op1.op_vod)
let powerup_vcm_shift_mv = abs(end_common - op1.op_common)
let powerup_ref_p_shift_mv = abs(end_ref_p - op1.op_ref_p)
let powerup_trim_shift_mv = max(abs(end_trim_p - op1.op_trim_p), abs(end_trim_n - op1.op_trim_n))
echo "powerup_vod_shift_mv = $&powerup_vod_shift_mv"
echo "powerup_vcm_shift_mv = $&powerup_vcm_shift_mv"
echo "powerup_ref_p_shift_mv = $&powerup_ref_p_shift_mv"
echo "powerup_trim_shift_mv = $&powerup_trim_shift_mv"

* Time for the common mode to come within 5 mV of the operating point
let common_error = abs(pad_common - op1.op_common)
meas tran settle_time when common_error=5 fall=last > /dev/null
let settle_ns = 1e9*settle_time
echo "settle_ns = $&settle_ns"
.endc
.end
