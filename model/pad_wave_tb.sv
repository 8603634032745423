// Pad waveform testbench
`timescale 1ps/1fs

module pad_wave_tb;

  localparam int UI_STEPS = 500;

  string params_path;
  string bits_path;
  string out_path;

  // Write the RX pad waveform of a bit sequence on the 1 ps grid of the steps
  // Noise, jitter and offset stay out. Bit k crosses 0 V at k UI, and the line holds a long 0
  // before bit 0. Every point is a pattern table entry, with no interpolation.
  initial begin
    int status;
    int count;
    int file;
    int pattern;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "pad_wave_tb: +params=PATH is missing");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "pad_wave_tb: +bits=PATH is missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "pad_wave_tb: +out=PATH is missing");
    status = lane_params::load(params_path);
    count = lane_params::load_sequence(bits_path);

    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "pad_wave_tb: cannot write %s", out_path);
    $fdisplay(file, "# first_ps %.6f step_ps 1 points %0d bits %0d", lane_params::step_start_ps, count * UI_STEPS,
              count);
    pattern = 0;
    for (int n = 0; n < count; n++) begin
      pattern = ((pattern << 1) | int'(lane_params::sequence_bits[n])) & lane_params::pattern_mask;
      for (int f = 0; f < UI_STEPS; f++)
        $fdisplay(file, "%.6f", lane_params::pattern_table[pattern * lane_params::PHASES + f]);
    end
    $fclose(file);
    $display("pad_wave_tb: %0d points of %0d bits written to %s", count * UI_STEPS, count, out_path);
    $finish;
  end

endmodule
