Driver reference step on the lane load
.include benches/lib/channel.spice

* Supplies
vsup vdd 0 {vdd}

* Reference behind 5 kohm with a 10 mV step
vref_source vref_raw 0 dc 0.6 pwl(0 0.6 20n 0.6 20.1n 0.61)
rref_source vref_raw vref 5k

* Enables and static bit
xtie_en en vdd 0 sg13g2_tiehi
xtie_one one vdd 0 sg13g2_tiehi
xtie_zero zero vdd 0 sg13g2_tielo

* Driver and lane load
xdut one zero en vref padp padn vdd 0 txdrv
xpads padp padn pads
xline padp padn farp farn channel
xpads_far farp farn pads
xrxfe farp farn en vref fe_p fe_n vdd 0 rxfe

.control
op
let x_before = v(xdut.xbias.x)
tran 0.2n 1.5u 0 0.5n

* Overshoot of the reference resistor's top against its own step
let x_mv = 1000*v(xdut.xbias.x)
meas tran x_final avg x_mv from=1.4u to=1.5u > /dev/null
meas tran x_peak max x_mv from=20n to=1.5u > /dev/null
meas tran x_tail pp x_mv from=1.4u to=1.5u > /dev/null
let x_step_mv = x_final - 1000*op1.x_before
let reference_overshoot_pct = 100*(x_peak - x_final)/x_step_mv
echo "x_step_mv = $&x_step_mv"

* Print the overshoot only once x has settled
* A run too short for it then leaves the row without a figure.
if x_tail < 0.01*abs(x_step_mv)
  echo "reference_overshoot_pct = $&reference_overshoot_pct"
else
  echo "reference_step: x still moves by $&x_tail mV at the end of the run"
end

* Time from the step until x stays within 2 % of its step
let x_error = abs(x_mv - x_final)/x_step_mv
meas tran x_settle when x_error=0.02 fall=last > /dev/null
let reference_settle_ns = 1e9*x_settle - 20
echo "reference_settle_ns = $&reference_settle_ns"
.endc
.end
