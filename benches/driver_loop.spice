Driver common-mode loop gain, loop broken at the CMFB tap input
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

* Driver parts as connected in txdrv, with the CMFB input on its own node
* Keep these lines and the wire loads in step with cells/txdrv.spice.
xbias en vref enable_n ref_p ref_n ref_shifted gm_p gm_n vdd 0 txdrv_bias
xpredriver one zero ref_p ref_n gate_np gate_nn gate_pp gate_pn vdd 0 txdrv_predriver
xoutput gate_np gate_nn gate_pp gate_pn ref_p ref_n trim_p trim_n padp padn vdd 0 txdrv_output_stage
xtermination padp padn tap 0 txdrv_termination
xcmfb sense ref_shifted en enable_n ref_p ref_n gm_n trim_p trim_n vdd 0 txdrv_cmfb
cw_gate_np gate_np 0 8f
cw_gate_nn gate_nn 0 8f
cw_gate_pp gate_pp 0 8f
cw_gate_pn gate_pn 0 8f
cw_padp padp 0 15f
cw_padn padn 0 15f
cw_tap tap 0 10f

* Break the loop
* The inductor closes it for the operating point, and above 10 MHz the capacitor drives the
* CMFB input from the injection source alone.
lbreak tap sense 1
cinject inject sense 1
vinject inject 0 dc 0 ac 1

* Pads and the 50 ohm ports of driver_ac
xpads padp padn pads
vport port 0 dc 0.6
rport_p port padp 50
rport_n port padn 50

* Closed-loop driver with the same load, for the operating point of the broken one
xclosed one zero en vref closedp closedn vdd 0 txdrv
xpads_closed closedp closedn pads
rclosed_p port closedp 50
rclosed_n port closedn 50

.control
op
let tap_shift_mv = 1000*abs(v(tap) - v(xclosed.tap))
echo "tap_shift_mv = $&tap_shift_mv"
ac dec 40 10meg 3g
write loop.raw v(sense) v(tap)
.endc
.end
