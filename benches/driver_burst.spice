Driver headroom while a 1010 burst runs
.include benches/lib/channel.spice

* Supplies
vsup vdd 0 {vdd}

* Reference behind 5 kohm
vref_source vref_raw 0 0.6
rref_source vref_raw vref 5k

* Enable
xtie_en en vdd 0 sg13g2_tiehi

* 1010 at 2 Gb/s from CMOS buffers
vdata_p data_p 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vdata_n data_n 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
xbuffer_p inp data_p vdd 0 sg13g2_buf_4
xbuffer_n inn data_n vdd 0 sg13g2_buf_4

* Driver and lane load
xdut inp inn en vref padp padn vdd 0 txdrv
xpads_tx padp padn pads
xline padp padn farp farn channel
xpads_rx farp farn pads
xr_far_p farp fartap 0 rppd w=10u l=1.65u b=0
xr_far_n farn fartap 0 rppd w=10u l=1.65u b=0
xc_far fartap 0 cap_cmim w=25.8u l=25.8u

.control
op

* Saturation voltages and static stack from the operating point
* Take the larger vdss of each source and its trim. Their gates are filtered or held by the
* loop, so the vdss moves little while data flows and only the drain nodes are read below.
let vdss_upper_mv = 1000*max(@n.xdut.xoutput.xm_source_p.nsg13_lv_pmos[vdss], @n.xdut.xoutput.xm_trim_p.nsg13_lv_pmos[vdss])
let vdss_lower_mv = 1000*max(@n.xdut.xoutput.xm_source_n.nsg13_lv_nmos[vdss], @n.xdut.xoutput.xm_trim_n.nsg13_lv_nmos[vdss])
let static_upper_vsd_mv = 1000*(v(vdd) - v(xdut.xoutput.top))
let static_lower_vds_mv = 1000*v(xdut.xoutput.bottom)

* Run the burst
tran 5p 14n

* Stack over the last eight bit pairs
let upper_vsd = 1000*(v(vdd) - v(xdut.xoutput.top))
let lower_vds = 1000*v(xdut.xoutput.bottom)
meas tran burst_upper_vsd avg upper_vsd from=6n to=14n > /dev/null
meas tran burst_lower_vds avg lower_vds from=6n to=14n > /dev/null
meas tran burst_upper_low min upper_vsd from=6n to=14n > /dev/null
meas tran burst_lower_low min lower_vds from=6n to=14n > /dev/null
let burst_headroom_upper_mv = burst_upper_vsd - op1.vdss_upper_mv
let burst_headroom_lower_mv = burst_lower_vds - op1.vdss_lower_mv
let burst_upper_shift_mv = op1.static_upper_vsd_mv - burst_upper_vsd
let burst_lower_shift_mv = op1.static_lower_vds_mv - burst_lower_vds
let burst_upper_dip_mv = burst_upper_low - op1.vdss_upper_mv
let burst_lower_dip_mv = burst_lower_low - op1.vdss_lower_mv
echo "burst_headroom_upper_mv = $&burst_headroom_upper_mv"
echo "burst_headroom_lower_mv = $&burst_headroom_lower_mv"
echo "burst_upper_shift_mv = $&burst_upper_shift_mv"
echo "burst_lower_shift_mv = $&burst_lower_shift_mv"
echo "burst_upper_dip_mv = $&burst_upper_dip_mv"
echo "burst_lower_dip_mv = $&burst_lower_dip_mv"
.endc
.end
