Driver common-mode loop gain on the lane load, loop broken at the CMFB tap input
.include benches/lib/channel.spice

* Supplies
vsup vdd 0 {vdd}

* Reference behind 5 kohm, as in the lane
vref_source vref_raw 0 0.6
rref_source vref_raw vref 5k
cref vref 0 2p

* Enables and static bit
xtie_en en vdd 0 sg13g2_tiehi
xtie_one one vdd 0 sg13g2_tiehi
xtie_zero zero vdd 0 sg13g2_tielo

* Driver with the CMFB input on its own node
* driver_loop.py writes txdrv_loop_cut, a copy of txdrv whose shift resistor and bypass capacitor
* go to the port sense in place of the tap, and which brings the tap out as a port too.
xdut one zero en vref padp padn vdd 0 tap sense txdrv_loop_cut

* Break the loop
* Break it where the CMFB takes the tap. The tap is held by the two 50 ohm halves and 10 pF,
* and the CMFB input is 1 kohm into a gate and a current source, so the tap's impedance is a few
* percent of the input's over the sweep. The tap is left open here, and driver_loop.py divides
* the returned voltage by 1 plus that ratio, taken from the second sweep. The inductor closes the
* loop for the operating point, and over the sweep the capacitor drives the CMFB input from the
* injection source alone.
lbreak tap sense 1k
cinject inject sense 1
vinject inject 0 dc 0 ac 1
itap 0 tap dc 0 ac 0

* Lane load: pads, channel and the receiver front end with both slicers in reset
xpads padp padn pads
xline padp padn farp farn channel
xpads_far farp farn pads
xrxfe farp farn en vref fe_p fe_n vdd 0 rxfe
xslicer_e fe_p fe_n zero qe qe_b vdd 0 slicer
xslicer_o fe_p fe_n zero qo qo_b vdd 0 slicer

* Closed-loop driver with the same load, for the operating point of the broken one
xclosed one zero en vref closedp closedn vdd 0 txdrv
xpads_closed closedp closedn pads
xline_closed closedp closedn closed_farp closed_farn channel
xpads_closed_far closed_farp closed_farn pads
xrxfe_closed closed_farp closed_farn en vref closed_fe_p closed_fe_n vdd 0 rxfe

.control
op
let tap_shift_mv = 1000*abs(v(tap) - v(xclosed.tap))
echo "tap_shift_mv = $&tap_shift_mv"

* Loop gain
ac dec 40 100k 20g
write loop.raw v(sense) v(tap) i(vinject)

* Tap impedance with the loop broken
alter vinject acmag=0
alter itap acmag=1
ac dec 40 100k 20g
write tap.raw v(tap)
.endc
.end
