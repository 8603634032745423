Driver eye through the channel at 2 Gb/s
.include benches/lib/channel.spice

* Supplies
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* Reference behind 5 kohm
vref_source vref_raw 0 0.6
rref_source vref_raw vref 5k

* Clock, 2 GHz
vclock clock_source 0 pulse(0 {vdd} 0.2n 30p 30p 220p 500p)
xclock_buffer clock clock_source vdd_logic 0 sg13g2_buf_4

* Reset released after the bias settles
vreset reset_source 0 pwl(0 0 4n 0 4.05n {vdd})
xreset_buffer reset_n reset_source vdd_logic 0 sg13g2_buf_2

* PRBS7 with XNOR feedback, so the all-zero reset state runs
xfeedback feedback q6 q7 vdd_logic 0 sg13g2_xnor2_1
xq1 q1 clock feedback reset_n vdd_logic 0 sg13g2_dfrbpq_1
xq2 q2 clock q1 reset_n vdd_logic 0 sg13g2_dfrbpq_1
xq3 q3 clock q2 reset_n vdd_logic 0 sg13g2_dfrbpq_1
xq4 q4 clock q3 reset_n vdd_logic 0 sg13g2_dfrbpq_1
xq5 q5 clock q4 reset_n vdd_logic 0 sg13g2_dfrbpq_1
xq6 q6 clock q5 reset_n vdd_logic 0 sg13g2_dfrbpq_1
xq7 q7 clock q6 reset_n vdd_logic 0 sg13g2_dfrbpq_1

* Complementary data launched by two flops on one edge
xinvert q7_bar q7 vdd_logic 0 sg13g2_inv_2
xlaunch_p data_p clock q7 reset_n vdd_logic 0 sg13g2_dfrbpq_1
xlaunch_n data_n clock q7_bar reset_n vdd_logic 0 sg13g2_dfrbpq_1
xdrive_p inp data_p vdd_logic 0 sg13g2_buf_4
xdrive_n inn data_n vdd_logic 0 sg13g2_buf_4

* Driver and lane load
xtie_en en vdd 0 sg13g2_tiehi
xdut inp inn en vref padp padn vdd 0 txdrv
xpads_tx padp padn pads
xline padp padn farp farn channel
xpads_rx farp farn pads
xr_far_p farp fartap 0 rppd w=10u l=1.65u b=0
xr_far_n farn fartap 0 rppd w=10u l=1.65u b=0
xc_far fartap 0 cap_cmim w=25.8u l=25.8u

.control
tran 2p 74n 0 2p

* Driver supply over the PRBS run
meas tran supply_avg avg i(vsup) from=10n to=73.5n
let power_mw = -1000*supply_avg*v(vdd)[0]
let bits = 127
echo "power_mw = $&power_mw"
echo "bits = $&bits"

* Write the pad and input waveforms
wrdata driver_tran_waves v(padp) v(padn) v(farp) v(farn) v(inp) v(inn)
.endc
.end
