rx_offset: receiver offset at the pad by bisection

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Pad drive
* The channel is left out because this is a DC test and its series resistance only scales the
* source voltage, and the offset is read at the pads.
.param vdiff=0
vcm cm 0 0.6
vsrcp srcp cm {vdiff/2}
vsrcn srcn cm {-vdiff/2}
rsrcp srcp padp 50
rsrcn srcn padn 50

* Reference and enable
vrefsrc vrefsrc 0 0.6
rvref vrefsrc vref 3k
xtie en vdd vss sg13g2_tiehi

* Receiver
xrx padp padn en vref outp outn vdd vss rxfe
xeven outp outn clke qe qeb vdd vss slicer
xodd outp outn clko qo qob vdd vss slicer

* Slicer clocks
.param even_delay=0.05n odd_delay=0.55n
vckesrc ckesrc 0 pulse(0 {vdd} {even_delay} 30p 30p 470p 1n)
vckosrc ckosrc 0 pulse(0 {vdd} {odd_delay} 30p 30p 470p 1n)
xbufe clke ckesrc vdd vss sg13g2_buf_4
xbufo clko ckosrc vdd vss sg13g2_buf_4

* Demultiplexer loads
xinve clkeb clke vdd vss sg13g2_inv_1
xinvo clkob clko vdd vss sg13g2_inv_1
xffe ffe clkeb qe vdd vdd vss sg13g2_dfrbpq_1
xffo ffo clkob qo vdd vdd vss sg13g2_dfrbpq_1
cwqe qe vss 5f
cwqo qo vss 5f

.control
set noaskquit

* Print the preamp operating point
op
let tail_vds_mv = 1000 * v(xrx.tail)
let gm_id = @n.xrx.xm1.nsg13_lv_nmos[gm] / @n.xrx.xm1.nsg13_lv_nmos[ids]
echo "preamp_tail_vds_mv = $&tail_vds_mv"
echo "preamp_gm_id = $&gm_id"

* Bisect each slicer
* The source span of plus and minus 50 mV is halved 9 times, to 0.2 mV at the source and
* 0.1 mV at the pads. Each step starts from the operating point with both slicers in reset.
* The slicer under test fires first, at about 0.1 ns, and the other one 500 ps later.
* Read the decision at 0.7 ns, from the SR stage that holds it through the reset phase.
* Near its trip point the latch needs a few hundred picoseconds at ss_hot, and an earlier read
* returns the state that the operating point left in the SR stage.
foreach side 0 1
  if $side = 0
    set label = even
    alterparam even_delay = 0.05n
    alterparam odd_delay = 0.55n
  else
    set label = odd
    alterparam even_delay = 0.55n
    alterparam odd_delay = 0.05n
  end
  setplot const
  let lo = -0.05
  let hi = 0.05
  let n = 0
  repeat 9
    setplot const
    let mid = (lo + hi) / 2
    let n = n + 1
    let mid_mv = 1000 * mid
    alterparam vdiff = $&mid
    reset
    tran 10p 0.7n
    if $side = 0
      let qdiff = v(qe)[length(time) - 1] - v(qeb)[length(time) - 1]
    else
      let qdiff = v(qo)[length(time) - 1] - v(qob)[length(time) - 1]
    end
    set decision = $&qdiff
    setplot const
    if $decision > 0
      let hi = mid
      echo "slicer $label step $&n at $&mid_mv mV source: high"
    else
      let lo = mid
      echo "slicer $label step $&n at $&mid_mv mV source: low"
    end
    destroy all
  end

  * Read the trip point at the pads
  setplot const
  let trip = (lo + hi) / 2
  alterparam vdiff = $&trip
  reset
  op
  let offset_mv = 1000 * abs(v(padp) - v(padn))
  echo "offset_mv = $&offset_mv"
  destroy all
end

* Print both slicer pairs as they start to integrate
* The slicer tail is a clock switch and its pair is off in reset, so read them in a transient
* at the instant the slicer's own clock passes 90 % of vdd and the switch is fully on.
alterparam vdiff = 0
alterparam even_delay = 0.05n
alterparam odd_delay = 0.55n
reset
save all @n.xeven.xminp.nsg13_lv_nmos[gm] @n.xeven.xminp.nsg13_lv_nmos[ids]
+ @n.xodd.xminp.nsg13_lv_nmos[gm] @n.xodd.xminp.nsg13_lv_nmos[ids]
tran 10p 1.2n
let vclock = 0.9 * v(vdd)[0]
meas tran even_start when v(clke)=$&vclock rise=1 > /dev/null
meas tran odd_start when v(clko)=$&vclock rise=1 > /dev/null
meas tran even_tail find v(xeven.tail) at=$&even_start > /dev/null
meas tran odd_tail find v(xodd.tail) at=$&odd_start > /dev/null
meas tran even_gm find @n.xeven.xminp.nsg13_lv_nmos[gm] at=$&even_start > /dev/null
meas tran even_ids find @n.xeven.xminp.nsg13_lv_nmos[ids] at=$&even_start > /dev/null
meas tran odd_gm find @n.xodd.xminp.nsg13_lv_nmos[gm] at=$&odd_start > /dev/null
meas tran odd_ids find @n.xodd.xminp.nsg13_lv_nmos[ids] at=$&odd_start > /dev/null
let even_tail_vds_mv = 1000 * even_tail
let odd_tail_vds_mv = 1000 * odd_tail
let even_gm_id = even_gm / even_ids
let odd_gm_id = odd_gm / odd_ids
echo "slicer_even_tail_vds_mv = $&even_tail_vds_mv"
echo "slicer_even_gm_id = $&even_gm_id"
echo "slicer_odd_tail_vds_mv = $&odd_tail_vds_mv"
echo "slicer_odd_gm_id = $&odd_gm_id"
.endc

.end
