TX duty-cycle distortion at the transmitter pads
.include benches/lib/channel.spice

* supplies
vsup vdd 0 {vdd}
vtxclk vdd_txclk 0 {vdd}
vser8 vdd_ser8 0 {vdd}

* local 1 GHz clock, exactly 50 % duty
vck ck_src 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
vckb ckb_src 0 pulse({vdd} 0 0.2n 40p 40p 460p 1n)
xbck ck1g ck_src vdd 0 sg13g2_buf_4
xbckb ck1gb ckb_src vdd 0 sg13g2_buf_4

* power-on reset, released at 2 ns
vpor por_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbpor por por_src vdd 0 sg13g2_buf_2

* divider and serialiser
xtxclk ck1g ck1gb por ck500 ck500b ck250 ck250b ck125 vdd_txclk 0 txclk
xser8 d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck500b ck250 ck250b outp outn vdd_ser8 0 ser8

* word clock tree load
xck125 ck125_tree ck125 vdd 0 sg13g2_buf_4
cw_ck125 ck125 0 50f

* Logic launch flops on a buffered ck250. Their D inputs change to 10101010 at 4.6 ns, in the
* middle of the first low phase of ck250 after reset.
xtie one vdd 0 sg13g2_tiehi
xbck250 ck250_logic ck250 vdd 0 sg13g2_buf_2
vw0 w0 0 pwl(0 0 4.6n 0 4.65n {vdd})
vw1 w1 0 0
xl0 d0 ck250_logic w0 one vdd 0 sg13g2_dfrbpq_1
xl1 d1 ck250_logic w1 one vdd 0 sg13g2_dfrbpq_1
xl2 d2 ck250_logic w0 one vdd 0 sg13g2_dfrbpq_1
xl3 d3 ck250_logic w1 one vdd 0 sg13g2_dfrbpq_1
xl4 d4 ck250_logic w0 one vdd 0 sg13g2_dfrbpq_1
xl5 d5 ck250_logic w1 one vdd 0 sg13g2_dfrbpq_1
xl6 d6 ck250_logic w0 one vdd 0 sg13g2_dfrbpq_1
xl7 d7 ck250_logic w1 one vdd 0 sg13g2_dfrbpq_1

* driver
vvref vref_src 0 0.6
rvref vref_src vref 5k
xtiedrv en vdd 0 sg13g2_tiehi
xtxdrv outp outn en vref padp padn vdd 0 txdrv

* pads, channel and far-end termination
xpadnear padp padn pads
xchannel padp padn farp farn channel
xpadfar farp farn pads
xrfarp farp tap 0 rppd w=8u l=1.27u b=0
xrfarn farn tap 0 rppd w=8u l=1.27u b=0
xctap tap 0 cap_cmim w=30u l=30u ; 1.35 pF holds the centre tap

.control
tran 10p 22n

* differential voltage at the transmitter pads
let vdiff = v(padp) - v(padn)

* Average high and low widths over eight periods from the first rising crossing after
* 12 ns, zero crossings interpolated
meas tran first when vdiff=0 rise=1 td=12n > /dev/null
let start = first - 200e-12
let k = 1
let high = 0
let low = 0
while k <= 8
  let kn = k + 1
  meas tran rise_a when vdiff=0 rise=$&k td=$&start > /dev/null
  meas tran fall_a when vdiff=0 fall=$&k td=$&start > /dev/null
  meas tran rise_b when vdiff=0 rise=$&kn td=$&start > /dev/null
  let high = high + fall_a - rise_a
  let low = low + rise_b - fall_a
  let k = k + 1
end
let dcd = abs(high - low) / 8 * 1e12
let dcd_signed = (high - low) / 8 * 1e12
echo "dcd_ps = $&dcd"
echo "dcd_signed_ps = $&dcd_signed"

* Same average at the serialiser outputs, the driver's own input
let vin = v(outp) - v(outn)
meas tran first_in when vin=0 rise=1 td=12n > /dev/null
let start_in = first_in - 200e-12
let k = 1
let high_in = 0
let low_in = 0
while k <= 8
  let kn = k + 1
  meas tran rise_a when vin=0 rise=$&k td=$&start_in > /dev/null
  meas tran fall_a when vin=0 fall=$&k td=$&start_in > /dev/null
  meas tran rise_b when vin=0 rise=$&kn td=$&start_in > /dev/null
  let high_in = high_in + fall_a - rise_a
  let low_in = low_in + rise_b - fall_a
  let k = k + 1
end
let dcd_in = (high_in - low_in) / 8 * 1e12
echo "input_dcd_signed_ps = $&dcd_in"

* supply power over the same window
meas tran i_txclk avg i(vtxclk) from=12n to=20n > /dev/null
meas tran i_ser8 avg i(vser8) from=12n to=20n > /dev/null
meas tran v_supply avg v(vdd) from=12n to=20n > /dev/null
let p_txclk = -i_txclk * v_supply * 1e3
let p_ser8 = -i_ser8 * v_supply * 1e3
echo "txclk_power_mw = $&p_txclk"
echo "ser8_power_mw = $&p_ser8"
.endc
.end
