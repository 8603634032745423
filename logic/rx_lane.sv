// Receive lane

`timescale 1ps/1fs

module rx_lane (
  input  logic        rck,
  input  logic [7:0]  des_d,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        stall,
  input  logic        half_speed,
  input  logic [1:0]  select,
  input  logic        choice,         // half speed: which of the two samples of a bit is kept
  input  logic [3:0]  slip,
  input  logic        marker_frames,  // marker frames on the line, take the markers out of the check
  output logic        word_valid,
  output logic [15:0] word,           // aligned word, half speed in [7:0]
  output logic        is_marker,
  output logic        marker_hit,     // a marker lies somewhere in the last two words
  output logic [3:0]  marker_slip,
  output logic        marker_real,    // the checker took the last marker as real
  output logic        result_valid,
  output logic [4:0]  errors,
  output logic        transitions,
  output logic        other_errors,   // half speed, the other sample of each bit
  output logic        other_transitions,
  output logic        moved,
  output logic        fifo_error
);

  logic [15:0] raw;
  logic        raw_valid;
  logic [15:0] chosen;
  logic [15:0] other;
  logic [15:0] previous;
  logic [15:0] other_previous;
  logic [31:0] window;
  logic [15:0] aligned;
  logic [15:0] hits;
  logic [3:0]  marker_position;
  logic [15:0] check_word;
  logic [15:0] below_marker;
  logic        check_valid;
  logic        skip;
  logic        check_skip;
  logic        skipped;
  logic        check_result;
  logic [4:0]  other_count;
  logic        other_valid;

  rx_fifo fifo (
    .rck(rck),
    .des_d(des_d),
    .clk(clk),
    .rst_n(rst_n),
    .run(run),
    .stall(stall),
    .data(raw),
    .valid(raw_valid),
    .moved(moved),
    .error(fifo_error)
  );

  // Keep one sample of each bit at half speed
  always @(*) begin
    chosen = raw;
    other = '0;
    if (half_speed) begin
      chosen = '0;
      for (int i = 0; i < 8; i++) begin
        chosen[i] = raw[2 * i + (choice ? 1 : 0)];
        other[i] = raw[2 * i + (choice ? 0 : 1)];
      end
    end
  end

  // Slip over the last two words
  always @(*) begin
    if (half_speed)
      window = {16'd0, chosen[7:0], previous[7:0]};
    else
      window = {chosen, previous};
    aligned = window[{1'b0, slip} +: 16];
    if (half_speed)
      aligned[15:8] = '0;
  end

  // Find the marker at every slip
  always @(*) begin
    hits = '0;
    for (int s = 0; s < 16; s++) begin
      if (half_speed)
        hits[s] = (s < 8) && window[s +: 8] == 8'h0F;
      else
        hits[s] = window[s +: 16] == 16'h00FF;
    end
    marker_position = '0;
    for (int s = 15; s >= 0; s--)
      if (hits[s])
        marker_position = 4'(s);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      other_previous <= '0;
      word <= '0;
      word_valid <= 1'b0;
      is_marker <= 1'b0;
      marker_hit <= 1'b0;
      marker_slip <= '0;
      skip <= 1'b0;
      skipped <= 1'b0;
    end else begin
      skipped <= raw_valid && skip;
      word_valid <= raw_valid;
      marker_hit <= raw_valid && hits != '0;
      if (raw_valid) begin
        previous <= chosen;
        other_previous <= other;
        word <= aligned;
        is_marker <= half_speed ? aligned[7:0] == 8'h0F : aligned == 16'h00FF;
        marker_slip <= marker_position;
        skip <= check_skip;
      end
    end
  end

  // Take a marker out of the checked stream. The search runs at slip 0, where the checked word is
  // the older half of the window, so the bits before the marker come from that word and the bits
  // after it from the newer one, which is then skipped. The sending side holds its PRBS over the
  // marker, so the stream stays continuous.
  always @(*) begin
    below_marker = '0;
    for (int i = 0; i < 16; i++)
      below_marker[i] = i < int'(marker_position);
    check_word = (previous & below_marker) | (chosen & ~below_marker);
    check_valid = raw_valid && !skip;
  end

  prbs_check check (
    .clk(clk),
    .rst_n(rst_n),
    .select(select),
    .half_speed(half_speed),
    .valid(check_valid),
    .word(aligned),
    .next_word(chosen),
    .marker_seen(marker_frames && hits != '0),
    .marker_free(check_word),
    .skip_next(check_skip),
    .result_valid(check_result),
    .errors(errors),
    .transitions(transitions)
  );

  assign marker_real = skip;

  // A skipped word was checked together with the marker word, so it repeats that result
  assign result_valid = check_result || skipped;

  // The other sample is only checked in the sweep, which sends no markers
  /* verilator lint_off PINCONNECTEMPTY */
  prbs_check check_other (
    .clk(clk),
    .rst_n(rst_n),
    .select(select),
    .half_speed(1'b1),
    .valid(raw_valid && half_speed),
    .word(other_previous),
    .next_word(other),
    .marker_seen(1'b0),
    .marker_free(other_previous),
    .skip_next(),
    .result_valid(other_valid),
    .errors(other_count),
    .transitions(other_transitions)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign other_errors = other_valid && other_count != '0;

endmodule
