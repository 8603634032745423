// Lane model
`timescale 1ps/1fs

module lane_model #(
  parameter int  LANE = 0,
  parameter real SKEW_PS = 0.0,
  parameter int  DIVIDER_PHASE = 0,
  parameter int  SEED = 1
) (
  input  logic       ck250_tx,
  input  logic [7:0] ser_d,
  input  logic       tx_on,
  input  logic       clock_on,
  input  logic       rx_on,
  input  logic [6:0] code,
  input  logic [1:0] fault,
  output logic       rck250,
  output logic [7:0] des_d
);

  localparam real UI_PS = 500.0;
  localparam int  HISTORY = 64;
  localparam int  KEPT = HISTORY - 1;

  // A step down of the delay that would leave a 1 GHz cycle of the deskewed clock shorter than
  // this swallows that edge in the line, so the divider never sees it. The figure is assumed, and
  // doc/model.rst gives its reason.
  localparam real SHORTEST_CYCLE_PS = 500.0;

  // Words captured by ser8
  // history_bits holds the last 64 bits sent up to each word, bit 0 being the word's d7.
  real             capture_ps[HISTORY];
  real             origin_ps[HISTORY];
  longint unsigned history_bits[HISTORY];
  bit              clocked[HISTORY];
  int              captured = 0;
  real             capture_period_ps = 4000.0;

  // Skew added at run time, taken by the words captured after it is set
  real extra_skew_ps = 0.0;

  // Enables
  bit  all_on = 0;
  real all_on_ps = 0.0;

  // Clock path at the last code and temperature used
  // An even sample lies even_after_pad_ps after a rising crossing of the forwarded clock at the
  // pad, and the odd sample of the same cycle odd_after_pad_ps after it.
  logic [6:0] used_code = 'x;
  real        used_celsius = 0.0;
  real        even_after_pad_ps;
  real        odd_after_pad_ps;
  real        instant_e_ps;
  real        narrow_ps;
  real        offset_mv[8];

  // Slicer offset signs of this lane, drawn from its seed apart from the noise generator
  longint unsigned offset_draw;
  real             offset_e_sign;
  real             offset_o_sign;

  // Edges and samples of the word being received and of the next one
  // Samples are kept in time order, even first, in two buffers that swap at each word.
  int     word_index[2];
  real    last_even_ps[2];
  real    second_even_ps[2];
  real    sample_ps[2][8];
  int     word_code[2];
  bit     current = 0;

  // Seeded generator, the same sequence in every simulator
  longint unsigned random_state;

  function automatic longint unsigned next_random();
    random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return random_state;
  endfunction

  // A 32-bit generator picks the Gaussian draws of noise and jitter from the table, inline,
  // because a function call costs Icarus as much as the rest of a sample.
  int unsigned gaussian_state;

  initial begin
    if (DIVIDER_PHASE < 0 || DIVIDER_PHASE > 3) $fatal(1, "lane_model %0d: DIVIDER_PHASE %0d is not 0..3", LANE, DIVIDER_PHASE);
    random_state = 64'h9e3779b97f4a7c15 * (longint'(SEED) * 131 + longint'(LANE) + 1);
    gaussian_state = random_state[63:32];

    // Draw this lane's offset signs
    offset_draw = 64'h9e3779b97f4a7c15 * (longint'(SEED) * 257 + longint'(LANE) * 17 + 5);
    offset_draw = (offset_draw ^ (offset_draw >> 30)) * 64'hbf58476d1ce4e5b9;
    offset_draw = (offset_draw ^ (offset_draw >> 27)) * 64'h94d049bb133111eb;
    offset_draw = offset_draw ^ (offset_draw >> 31);
    offset_e_sign = offset_draw[63] ? -1.0 : 1.0;
    offset_o_sign = offset_draw[62] ? -1.0 : 1.0;

    foreach (history_bits[i]) history_bits[i] = 0;
  end

  // Capture each word on ck250_tx
  // A dead lane (fault 1) or a driver that is off sends a constant 0. While the driver and the
  // clock are both off nothing is captured, to keep a long idle cheap, and the words after it
  // count on from the last one.
  initial forever begin
    logic [7:0] word;
    int         slot;

    wait (tx_on === 1'b1 || clock_on === 1'b1);
    @(posedge ck250_tx);
    word = 8'h00;
    if (tx_on === 1'b1 && fault !== 2'd1) begin
      assert (!$isunknown(ser_d)) else $error("lane_model %0d: ser_d unknown at a capture with tx_on", LANE);
      word = ser_d;
    end
    slot = captured & KEPT;

    // Keep the word period of the last run of captures, so an idle gap never counts as a period
    if (captured > 0 && $realtime - capture_ps[(captured - 1) & KEPT] < 1.5 * capture_period_ps)
      capture_period_ps = $realtime - capture_ps[(captured - 1) & KEPT];
    capture_ps[slot] = $realtime;
    origin_ps[slot] = $realtime + lane_params::lane_latency_ps + SKEW_PS + extra_skew_ps + lane_params::step_start_ps;
    history_bits[slot] = (history_bits[(captured - 1) & KEPT] << 8) |
                         64'({word[0], word[1], word[2], word[3], word[4], word[5], word[6], word[7]});
    clocked[slot] = clock_on === 1'b1;
    captured++;
  end

  // Time the settling after the enables
  always @(tx_on or clock_on or rx_on) begin
    if (tx_on === 1'b1 && clock_on === 1'b1 && rx_on === 1'b1) begin
      if (!all_on) all_on_ps = $realtime;
      all_on = 1;
    end else begin
      all_on = 0;
    end
  end

  // Rising crossing of the forwarded clock at the RX pad, 1 GHz cycle index
  // Cycles of words not yet captured are placed at the measured word period.
  function automatic real clock_pad_ps(int index);
    int  word;
    real start;

    word = index >>> 2;
    assert (word > captured - HISTORY) else $fatal(1, "lane_model %0d: word %0d is no longer kept", LANE, word);
    if (word < captured) start = capture_ps[word & KEPT];
    else start = capture_ps[(captured - 1) & KEPT] + (word - captured + 1) * capture_period_ps;
    return start + lane_params::lane_latency_ps + 2.0 * UI_PS * (index & 3);
  endfunction

  // Clock path at the code and temperature of now
  // A narrow lane (fault 2) moves every sample early or late at random by narrow_ps, which
  // leaves an eye of one and a half mean code steps.
  function automatic void update_clock_path();
    assert (lane_params::loaded) else $fatal(1, "lane_model %0d: params not loaded", LANE);
    assert (!$isunknown(code)) else $fatal(1, "lane_model %0d: code unknown at %.1f ps", LANE, $realtime);
    used_code = code;
    used_celsius = lane_params::temperature_c;
    instant_e_ps = lane_params::instant_e(used_celsius);
    even_after_pad_ps = lane_params::clock_e(int'(code), used_celsius) - instant_e_ps;
    odd_after_pad_ps = UI_PS + lane_params::clock_o(int'(code), used_celsius) - lane_params::instant_o(used_celsius);
    narrow_ps = 0.5 * (lane_params::decision_eye_ps - 1.5 * lane_params::mean_step_ps(used_celsius));
    if (narrow_ps < 0.0) narrow_ps = 0.0;
    for (int k = 0; k < 8; k += 2) begin
      offset_mv[k] = offset_e_sign * lane_params::offset_e_mv;
      offset_mv[k + 1] = offset_o_sign * lane_params::offset_o_mv;
    end
  endfunction

  // Edges and samples of the four 1 GHz cycles from index, into the idle buffer
  function automatic void plan_word(int index, real previous_even_ps);
    int  start;
    real pad;
    real jitter_ps;
    bit  next;

    if (code !== used_code || lane_params::temperature_c != used_celsius) update_clock_path();

    // Skip edges that a step down of the delay swallows
    start = index;
    pad = clock_pad_ps(start);
    while (pad + even_after_pad_ps + instant_e_ps < previous_even_ps + SHORTEST_CYCLE_PS && start < index + 4) begin
      start++;
      pad = clock_pad_ps(start);
    end

    next = !current;
    word_index[next] = start;
    word_code[next] = int'(used_code);
    jitter_ps = lane_params::jitter_rms_ps;
    for (int k = 0; k < 8; k += 2) begin
      gaussian_state = gaussian_state * 1664525 + 1013904223;
      sample_ps[next][k] = pad + even_after_pad_ps + jitter_ps * lane_params::gaussian_table[gaussian_state >> 20];
      gaussian_state = gaussian_state * 1664525 + 1013904223;
      sample_ps[next][k + 1] = pad + odd_after_pad_ps + jitter_ps * lane_params::gaussian_table[gaussian_state >> 20];
      pad += 2.0 * UI_PS;
    end
    second_even_ps[next] = sample_ps[next][2] + instant_e_ps;
    last_even_ps[next] = sample_ps[next][6] + instant_e_ps;

    if (fault === 2'd2)
      for (int k = 0; k < 8; k++) sample_ps[next][k] += next_random() >> 63 != 0 ? narrow_ps : -narrow_ps;
    assert (sample_ps[next][0] > $realtime)
      else $fatal(1, "lane_model %0d: sample planned in the past at %.1f ps", LANE, $realtime);
  endfunction

  // Decisions of the current word, d0 first
  // The RX pad voltage at each sample comes from the pattern table, looked up with the bits sent
  // before it. The word and bit are found once for the first sample and then stepped, because
  // Icarus spends about a microsecond on every statement here.
  function automatic logic [7:0] decide_word();
    logic [7:0]      word;
    logic [7:0]      sent;
    int              sent_index[8];
    int              shown;
    int              noted;
    longint unsigned value;
    int              newest;
    int              slot;
    real             since;
    real             phase;
    int              position;
    int              whole;
    int              entry;

    // Send random bits until the lane has settled
    if (!all_on || $realtime - all_on_ps < 1000.0 * lane_params::settle_ns) begin
      value = next_random();
      word = value[63:56];
      return word;
    end

    // Find the word of the first sample
    newest = captured - 1;
    slot = newest + $rtoi($floor((sample_ps[current][0] - origin_ps[newest & KEPT]) / capture_period_ps));
    if (slot <= newest && sample_ps[current][0] < origin_ps[slot & KEPT]) slot--;
    assert (slot <= newest)
      else $fatal(1, "lane_model %0d: sample at %.1f ps needs a bit not sent yet", LANE, sample_ps[current][0]);
    assert (slot > newest - HISTORY + 1 && sample_ps[current][7] < $realtime)
      else $fatal(1, "lane_model %0d: samples of the word at %.1f ps lie outside the bits kept", LANE, $realtime);

    for (int k = 0; k < 8; k++) begin
      since = sample_ps[current][k] - origin_ps[slot & KEPT];
      position = $rtoi(since / UI_PS);
      if (since < 0.0 || position > 7) begin
        slot += position > 7 ? 1 : -1;
        assert (slot <= newest)
          else $fatal(1, "lane_model %0d: sample at %.1f ps needs a bit not sent yet", LANE, sample_ps[current][k]);
        since = sample_ps[current][k] - origin_ps[slot & KEPT];

        // Take a sample just past a word's 8 UI as the start of the next word. A transmit clock
        // that wanders spaces the words a little more than 8 UI apart (under 0.1 ps here).
        if (position > 7 && since < 0.0 && since > -1.0) since = 0.0;
        position = $rtoi(since / UI_PS);
        assert (since >= 0.0 && position <= 7 && slot > newest - HISTORY)
          else $fatal(1, "lane_model %0d: sample at %.1f ps lies outside the bits kept", LANE, sample_ps[current][k]);
      end
      phase = since - position * UI_PS;
      whole = $rtoi(phase);
      entry = (int'(history_bits[slot & KEPT] >> (7 - position)) & lane_params::pattern_mask) * lane_params::PHASES + whole;
      gaussian_state = gaussian_state * 1664525 + 1013904223;
      word[k] = lane_params::decision_table[entry] +
                (phase - whole) * (lane_params::decision_table[entry + 1] - lane_params::decision_table[entry]) +
                offset_mv[k] + lane_params::noise_rms_mv * lane_params::gaussian_table[gaussian_state >> 20] > 0.0;

      // Keep the bit whose eye holds the sample, from its step's zero crossing on
      if (lane_params::sweep_recording) begin
        shown = position + $rtoi($floor((phase + lane_params::step_start_ps) / UI_PS));
        sent[k] = history_bits[slot & KEPT][7 - shown];
        sent_index[k] = 8 * slot + shown;
      end
    end

    // Decide at random outside the band of a banded lane (fault 3)
    if (fault === 2'd3 && (word_code[current] < lane_params::band_low[LANE] ||
                           word_code[current] >= lane_params::band_low[LANE] + lane_params::band_codes[LANE])) begin
      value = next_random();
      word = value[63:56];
    end

    // Note the decisions of a recorded sweep
    if (lane_params::sweep_recording)
      for (int k = 0; k < 8; k++)
        noted = lane_params::note_sweep(LANE, word_code[current], k % 2, word[k], sent[k],
                                        sent_index[k], word_index[current] + k / 2);
    return word;
  endfunction

  // The clock of every cycle of the word was sent
  function automatic bit word_clocked();
    int last_word;

    last_word = (word_index[current] + 3) >>> 2;
    if (last_word >= captured) return 1'b0;
    return clocked[(word_index[current] >>> 2) & KEPT] && clocked[last_word & KEPT];
  endfunction

  task automatic wait_until(input real at_ps);
    assert (at_ps >= $realtime) else $fatal(1, "lane_model %0d: wait for %.1f ps at %.1f ps", LANE, at_ps, $realtime);
    /* verilator lint_off ZERODLY */
    #(at_ps - $realtime);
    /* verilator lint_on ZERODLY */
  endtask

  // Run the deskewed clock and the demux word by word
  // The next word's edges are planned at the rising edge of rck250, with the code and
  // temperature of that moment, and its decisions are made at the falling edge, when every
  // sample lies in the past.
  initial begin
    int first_word;

    rck250 = 1'b0;
    des_d = 8'h00;
    forever begin
      wait (clock_on === 1'b1 && rx_on === 1'b1);
      first_word = captured;
      wait (captured > first_word);

      // Start at the next captured word, at the divider's phase
      plan_word(4 * captured + DIVIDER_PHASE, -1e30);
      current = !current;
      forever begin
        wait_until(second_even_ps[current] + lane_params::rck250_after_even_ps);
        if (clock_on !== 1'b1 || rx_on !== 1'b1) break;
        rck250 = 1'b1;
        plan_word(word_index[current] + 4, last_even_ps[current]);

        wait_until(last_even_ps[current] + lane_params::rck250_after_even_ps);
        if (clock_on !== 1'b1 || rx_on !== 1'b1 || !word_clocked()) break;
        des_d = decide_word();
        rck250 = 1'b0;
        current = !current;
      end
      rck250 = 1'b0;
    end
  end

endmodule
