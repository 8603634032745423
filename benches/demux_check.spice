demux check with a PRBS7 from both slicers

* Set the clko skew, swept with --at skew
.param skew=0

* Power the demux apart from the sources
vsup vsup 0 {vdd}
vdut vdut 0 {vdd}
xtie tie vsup 0 sg13g2_tiehi

* Drive the slicer clocks
vclke clke_src 0 pulse(0 {vdd} 0 20p 20p 480p 1n)
vclko clko_src 0 pulse(0 {vdd} {0.5n+skew} 20p 20p 480p 1n)
xbuf_clke clke clke_src vsup 0 sg13g2_buf_4
xbuf_clko clko clko_src vsup 0 sg13g2_buf_4
cw_clke clke 0 5f ; 30 um from the deskew line
cw_clko clko 0 5f ; 30 um from the deskew line

* Send PRBS7 from both slicers
* Put even bits on qe and odd bits on qo, 150 ps after their clocks.
* The qo list runs 50 ps early and td moves it back, so a negative skew needs no negative time.
vqe qe_src 0 pwl(
+ 0 {vdd} 4.15n {vdd} 4.18n 0 10.15n 0 10.18n {vdd} 11.15n {vdd} 11.18n 0 16.15n 0 16.18n {vdd}
+ 18.15n {vdd} 18.18n 0 22.15n 0 22.18n {vdd} 23.15n {vdd} 23.18n 0 24.15n 0 24.18n {vdd}
+ 25.15n {vdd} 25.18n 0 28.15n 0 28.18n {vdd} 32.15n {vdd} 32.18n 0 34.15n 0 34.18n {vdd}
+ 35.15n {vdd} 35.18n 0 38.15n 0 38.18n {vdd} 39.15n {vdd} 39.18n 0 40.15n 0 40.18n {vdd}
+ 42.15n {vdd} 42.18n 0 44.15n 0 44.18n {vdd} 47.15n {vdd} 47.18n 0 48.15n 0 48.18n {vdd}
+ 49.15n {vdd} 49.18n 0 50.15n 0 50.18n {vdd} 51.15n {vdd} 51.18n 0 53.15n 0 53.18n {vdd}
+ 58.15n {vdd} 58.18n 0 59.15n 0 59.18n {vdd} 60.15n {vdd} 60.18n 0 64.15n 0 64.18n {vdd}
+ 67.15n {vdd} 67.18n 0 70.15n 0 70.18n {vdd} 71.15n {vdd} 71.18n 0 73.15n 0 73.18n {vdd}
+ 74.15n {vdd} 74.18n 0 76.15n 0 76.18n {vdd} 78.15n {vdd} 78.18n 0 79.15n 0 79.18n {vdd}
+ 81.15n {vdd} 81.18n 0
+ )
vqo qo_src 0 pwl(
+ 0 {vdd} 3.6n {vdd} 3.63n 0 6.6n 0 6.63n {vdd} 7.6n {vdd} 7.63n 0 9.6n 0 9.63n {vdd}
+ 10.6n {vdd} 10.63n 0 12.6n 0 12.63n {vdd} 14.6n {vdd} 14.63n 0 15.6n 0 15.63n {vdd}
+ 17.6n {vdd} 17.63n 0 18.6n 0 18.63n {vdd} 19.6n {vdd} 19.63n 0 20.6n 0 20.63n {vdd}
+ 22.6n {vdd} 22.63n 0 23.6n 0 23.63n {vdd} 27.6n {vdd} 27.63n 0 28.6n 0 28.63n {vdd}
+ 30.6n {vdd} 30.63n 0 33.6n 0 33.63n {vdd} 35.6n {vdd} 35.63n 0 36.6n 0 36.63n {vdd}
+ 37.6n {vdd} 37.63n 0 39.6n 0 39.63n {vdd} 40.6n {vdd} 40.63n 0 41.6n 0 41.63n {vdd}
+ 44.6n {vdd} 44.63n 0 45.6n 0 45.63n {vdd} 48.6n {vdd} 48.63n 0 50.6n 0 50.63n {vdd}
+ 52.6n {vdd} 52.63n 0 54.6n 0 54.63n {vdd} 55.6n {vdd} 55.63n 0 56.6n 0 56.63n {vdd}
+ 57.6n {vdd} 57.63n 0 58.6n 0 58.63n {vdd} 59.6n {vdd} 59.63n 0 60.6n 0 60.63n {vdd}
+ 67.6n {vdd} 67.63n 0 73.6n 0 73.63n {vdd} 74.6n {vdd} 74.63n 0 79.6n 0 79.63n {vdd}
+ 81.6n {vdd} 81.63n 0
+ ) td={50p+skew}
xbuf_qe qe qe_src vsup 0 sg13g2_buf_2
xbuf_qo qo qo_src vsup 0 sg13g2_buf_2

* Release the reset
vrst rst_src 0 pwl(0 {vdd} 3.3n {vdd} 3.33n 0)
xbuf_rst rst rst_src vsup 0 sg13g2_buf_2

xdut qe qo clke clko rst d0 d1 d2 d3 d4 d5 d6 d7 rck250 vdut 0 demux

* Load like the logic
xtree rcktree rck250 vsup 0 sg13g2_buf_4
cw_rck250 rck250 0 30f ; clock route to the logic
cw_rcktree rcktree 0 20f ; clock tree branch to the eight flops
xcap0 q0 rcktree d0 tie vsup 0 sg13g2_dfrbpq_1
xcap1 q1 rcktree d1 tie vsup 0 sg13g2_dfrbpq_1
xcap2 q2 rcktree d2 tie vsup 0 sg13g2_dfrbpq_1
xcap3 q3 rcktree d3 tie vsup 0 sg13g2_dfrbpq_1
xcap4 q4 rcktree d4 tie vsup 0 sg13g2_dfrbpq_1
xcap5 q5 rcktree d5 tie vsup 0 sg13g2_dfrbpq_1
xcap6 q6 rcktree d6 tie vsup 0 sg13g2_dfrbpq_1
xcap7 q7 rcktree d7 tie vsup 0 sg13g2_dfrbpq_1
cw_d0 d0 0 10f ; route to the logic
cw_d1 d1 0 10f ; route to the logic
cw_d2 d2 0 10f ; route to the logic
cw_d3 d3 0 10f ; route to the logic
cw_d4 d4 0 10f ; route to the logic
cw_d5 d5 0 10f ; route to the logic
cw_d6 d6 0 10f ; route to the logic
cw_d7 d7 0 10f ; route to the logic

.control
save v(vsup) i(vdut) v(rck250) v(rcktree) v(clke) v(clko)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 10p 82n
let vh = 0.5 * v(vsup)[0]

* Measure the demux power after the reset
meas tran idut avg i(vdut) from=10n to=82n
let power_mw = -1e3 * idut * v(vsup)[0]

* Measure the word clock period
meas tran tclock trig v(rcktree) val=$&vh rise=2 targ v(rcktree) val=$&vh rise=6
let rck250_period_ps = 1e12 * tclock / 4

* Store the reference sequence
compose whole values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0

* Measure the clko skew
meas tran tskew trig v(clke) val=$&vh rise=10 targ v(clko) val=$&vh rise=10
let clko_skew_ps = 1e12 * tskew - 500

* Capture one word per rising edge once the pipeline is full
meas tran tfirst when v(rcktree)=$&vh rise=1 td=14n
let trise = tfirst
let words = 0
let word_errors = 0
let offset = -1
let word = vector(8)
let raw = vector(8)
let last = vector(8)
let toggles = 0
let d_delay_min_ps = 4000
let d_delay_max_ps = 0
while trise lt 79n
  let tsample = trise + 2n
  let i = 0
  while i lt 8
    meas tran captured find v(q$&i) at=$&tsample
    meas tran direct find v(d$&i) at=$&trise
    let word[i] = captured gt vh
    let raw[i] = direct gt vh
    let i = i + 1
  end

  * Time each output change from the falling edge before it
  if words gt 0
    let tfrom = trise - 3.5n
    meas tran tfall when v(rck250)=$&vh fall=1 td=$&tfrom
    let i = 0
    while i lt 8
      if raw[i] ne last[i]
        meas tran tchange when v(d$&i)=$&vh cross=1 td=$&tfrom
        let delay = 1e12 * (tchange - tfall)
        if delay lt d_delay_min_ps
          let d_delay_min_ps = delay
        end
        if delay gt d_delay_max_ps
          let d_delay_max_ps = delay
        end
        let toggles = toggles + 1
      end
      let i = i + 1
    end
  end
  let last = raw

  * Align on the first word
  if words eq 0
    let start = 0
    while start lt 127
      let match = 1
      let i = 0
      while i lt 8
        let position = start + i
        if position ge 127
          let position = position - 127
        end
        if word[i] ne whole[position]
          let match = 0
        end
        let i = i + 1
      end
      if match gt 0
        let offset = start
        let start = 127
      end
      let start = start + 1
    end
  end

  * Compare with the sequence
  let wrong = 0
  if offset lt 0
    let wrong = 1
  else
    let i = 0
    while i lt 8
      let position = offset + 8 * words + i
      while position ge 127
        let position = position - 127
      end
      if word[i] ne whole[position]
        let wrong = 1
      end
      let i = i + 1
    end
  end
  let word_errors = word_errors + wrong
  let words = words + 1
  echo "word $&words at $&tsample: $&word wrong $&wrong"
  let trise = trise + 4n
end

* Report a delay that was never seen as a whole period
if toggles eq 0
  let d_delay_max_ps = 4000
end

echo "words = $&words"
echo "word_errors = $&word_errors"
echo "power_mw = $&power_mw"
echo "rck250_period_ps = $&rck250_period_ps"
echo "clko_skew_ps = $&clko_skew_ps"
echo "d_delay_min_ps = $&d_delay_min_ps"
echo "d_delay_max_ps = $&d_delay_max_ps"
.endc

.end
