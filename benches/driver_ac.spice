Driver common-mode return loss at 50 ohm ports
.include benches/lib/channel.spice

* Supplies
vsup vdd 0 {vdd}

* Reference behind 5 kohm
vref_source vref_raw 0 0.6
rref_source vref_raw vref 5k

* Enable and static bit
xtie_en en vdd 0 sg13g2_tiehi
xtie_one one vdd 0 sg13g2_tiehi
xtie_zero zero vdd 0 sg13g2_tielo

* Driver and pads
xdut one zero en vref padp padn vdd 0 txdrv
xpads padp padn pads

* Ports
* Drive both 50 ohm ports from one source so that only the common mode is excited.
vport port 0 dc 0.6 ac 1
rport_p port padp 50
rport_n port padn 50

* Termination half for the loop gain figure
xr_sample sample_top 0 0 rppd w=10u l=1.65u b=0
vsample sample_top 0 1

.control
op

* Loop operating point
let half_ohm = 1/abs(i(vsample))
let tap_mv = 1000*v(xdut.tap)
let pad_common_mv = 500*(v(padp) + v(padn))
let trim_p_mv = 1000*v(xdut.trim_p)
let trim_n_mv = 1000*v(xdut.trim_n)
let sense_offset_mv = 1000*(v(xdut.xcmfb.sense_tap) - v(xdut.ref_shifted))
echo "tap_mv = $&tap_mv"
echo "pad_common_mv = $&pad_common_mv"
echo "sense_offset_mv = $&sense_offset_mv"
echo "trim_p_mv = $&trim_p_mv"
echo "trim_n_mv = $&trim_n_mv"

ac dec 40 10meg 1g

* Common-mode impedance and return loss
let port_current = -i(vport)
let pad_common = (v(padp) + v(padn))/2
let zcm = pad_common/port_current
let scc11 = (zcm - 25)/(zcm + 25)
let scc11_db_all = db(scc11)
let scc11_db = vecmax(scc11_db_all)
meas ac scc11_10meg_db find scc11_db_all at=10meg
meas ac scc11_100meg_db find scc11_db_all at=100meg
meas ac scc11_1g_db find scc11_db_all at=1g
echo "scc11_db = $&scc11_db"
echo "scc11_10meg_db = $&scc11_10meg_db"
echo "scc11_100meg_db = $&scc11_100meg_db"
echo "scc11_1g_db = $&scc11_1g_db"

* Loop transconductance
* Take the driver's own common-mode current as the port current less the pad
* capacitance and the termination current, and divide it by the tap voltage.
let pad_current = 2*2*pi*frequency*150f*j(pad_common)
let termination_current = 2*(pad_common - v(xdut.tap))/op1.half_ohm
let loop_gm = (port_current - pad_current - termination_current)/v(xdut.tap)
let loop_gm_ms = 1000*real(loop_gm)
let loop_phase = 180/pi*cph(loop_gm)
meas ac cmfb_gm_ms find loop_gm_ms at=10meg
meas ac cmfb_gm_100meg_ms find loop_gm_ms at=100meg
let loop_gm_abs_ms = 1000*abs(loop_gm)
meas ac cmfb_gm_1g_ms find loop_gm_abs_ms at=1g
meas ac cmfb_phase_1g_deg find loop_phase at=1g
echo "cmfb_gm_ms = $&cmfb_gm_ms"
echo "cmfb_gm_100meg_ms = $&cmfb_gm_100meg_ms"
echo "cmfb_gm_1g_ms = $&cmfb_gm_1g_ms"
echo "cmfb_phase_1g_deg = $&cmfb_phase_1g_deg"
.endc
.end
