// Lane model parameters
`timescale 1ps/1fs

package lane_params;

  localparam int  CODES = 128;
  localparam real UI_PS = 500.0;

  // Moved by the testbench, read by every lane on each word
  real temperature_c = 27.0;

  // Drift scale of every temperature figure about the temperature drift_from_c
  // A case that needs more drift than the tables give sets both after training, so that the
  // lanes see no step at the training temperature. A scale of 1 leaves the tables as they are.
  real drift_scale = 1.0;
  real drift_from_c = 27.0;

  // Tables of the params file
  real temperatures_c[3];
  real clock_e_ps[3][CODES];
  real clock_o_ps[3][CODES];
  real instant_e_ps[3];
  real instant_o_ps[3];
  real step_start_ps;
  real step_rise_mv[];
  real step_fall_mv[];
  real level_low_mv;
  real offset_e_mv;
  real offset_o_mv;
  real noise_rms_mv;
  real jitter_rms_ps;
  real settle_ns;
  real lane_latency_ps;
  real rck250_after_even_ps;
  real aperture_ps;

  // Figures derived at load
  real level_high_mv;
  real eye_width_ps;
  real decision_eye_ps;
  bit  prbs7_bits[127];

  bit    loaded = 0;
  string source = "";

  // Pattern table of the pad voltage
  localparam int  PHASES = 501;
  localparam int  MOST_PATTERN_BITS = 10;
  localparam real SETTLED_MV = 0.01;

  int  pattern_bits;
  int  pattern_mask;
  real pattern_table[];
  real decision_table[];
  real truncated_mv;

  // Gaussian table
  // Lanes draw noise and jitter from this table of unit deviates, because Icarus spends more on
  // a Box-Muller draw than on the rest of a sample.
  localparam int GAUSSIAN_BITS = 12;
  real gaussian_table[1 << GAUSSIAN_BITS];

  // Name the tables and their counts
  localparam int NAMES = 21;

  function automatic string index_name(int index);
    case (index)
      0: return "temperatures_c";
      1: return "clock_e_ps_cold";
      2: return "clock_e_ps_corner";
      3: return "clock_e_ps_hot";
      4: return "clock_o_ps_cold";
      5: return "clock_o_ps_corner";
      6: return "clock_o_ps_hot";
      7: return "instant_e_ps";
      8: return "instant_o_ps";
      9: return "step_start_ps";
      10: return "step_rise_mv";
      11: return "step_fall_mv";
      12: return "level_low_mv";
      13: return "offset_e_mv";
      14: return "offset_o_mv";
      15: return "noise_rms_mv";
      16: return "jitter_rms_ps";
      17: return "settle_ns";
      18: return "lane_latency_ps";
      19: return "rck250_after_even_ps";
      20: return "aperture_ps";
      default: return "?";
    endcase
  endfunction

  // Icarus 13 cannot take a string as a case expression
  function automatic int name_index(string name);
    for (int i = 0; i < NAMES; i++)
      if (name == index_name(i)) return i;
    return -1;
  endfunction

  // Zero means any count of two or more
  function automatic int expected_count(int index);
    if (index >= 1 && index <= 6) return CODES;
    if (index == 0 || index == 7 || index == 8) return 3;
    if (index == 10 || index == 11) return 0;
    return 1;
  endfunction

  function automatic void store(int index, int slot, real value);
    case (index)
      0: temperatures_c[slot] = value;
      1: clock_e_ps[0][slot] = value;
      2: clock_e_ps[1][slot] = value;
      3: clock_e_ps[2][slot] = value;
      4: clock_o_ps[0][slot] = value;
      5: clock_o_ps[1][slot] = value;
      6: clock_o_ps[2][slot] = value;
      7: instant_e_ps[slot] = value;
      8: instant_o_ps[slot] = value;
      9: step_start_ps = value;
      10: step_rise_mv[slot] = value;
      11: step_fall_mv[slot] = value;
      12: level_low_mv = value;
      13: offset_e_mv = value;
      14: offset_o_mv = value;
      15: noise_rms_mv = value;
      16: jitter_rms_ps = value;
      17: settle_ns = value;
      18: lane_latency_ps = value;
      19: rck250_after_even_ps = value;
      20: aperture_ps = value;
      default: ;
    endcase
  endfunction

  // Read a params file, stop the simulation on any fault in it
  // The result is the number of tables read. Icarus 13 takes a package-scoped call only on the
  // right of an assignment, so load returns a value rather than being a task.
  function automatic int load(string path);
    int    file;
    int    character;
    int    count;
    int    index;
    int    got;
    int    seen[NAMES];
    int    tables;
    real   value;
    string name;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lane_params: cannot open params file '%s'", path);
    foreach (seen[i]) seen[i] = 0;
    tables = 0;

    forever begin
      character = $fgetc(file);
      if (character < 0) break;

      // Skip comments and white space
      if (character == "#") begin
        while (character >= 0 && character != "\n") character = $fgetc(file);
        continue;
      end
      // Icarus 13 reads "\r" as a plain r, so the carriage return is given by its code
      if (character == " " || character == "\t" || character == "\n" || character == 13) continue;
      void'($ungetc(character, file));

      // Read the name and the count
      got = $fscanf(file, "%s %d", name, count);
      if (got != 2) $fatal(1, "lane_params: %s: no count after '%s'", path, name);
      index = name_index(name);
      if (index < 0) $fatal(1, "lane_params: %s: unknown name '%s'", path, name);
      if (seen[index] != 0) $fatal(1, "lane_params: %s: '%s' given twice", path, name);
      if (expected_count(index) == 0 ? count < 2 : count != expected_count(index))
        $fatal(1, "lane_params: %s: '%s' has count %0d, expected %0d", path, name, count,
               expected_count(index));
      if (index == 10) step_rise_mv = new[count];
      if (index == 11) step_fall_mv = new[count];

      // Read the values
      for (int k = 0; k < count; k++) begin
        got = $fscanf(file, "%f", value);
        if (got != 1)
          $fatal(1, "lane_params: %s: '%s' value %0d of %0d is missing or not a number", path, name,
                 k + 1, count);
        store(index, k, value);
      end
      seen[index] = 1;
      tables++;
    end
    $fclose(file);

    // Require every table
    for (int i = 0; i < NAMES; i++)
      if (seen[i] == 0) $fatal(1, "lane_params: %s: '%s' is missing", path, index_name(i));

    check(path);
    fill_prbs7();
    fill_gaussians();
    level_high_mv = level_low_mv + step_rise_mv[step_rise_mv.size() - 1];
    build_patterns();
    check_patterns();
    build_decisions();
    eye_width_ps = pattern_eye_width_ps();
    decision_eye_ps = eye_width_ps > aperture_ps ? eye_width_ps - aperture_ps : 0.0;
    temperature_c = temperatures_c[1];
    source = path;
    loaded = 1;
    $display("lane_params: %s loaded, %0d tables, steps of %0d ps over %0d bits, PRBS7 pad eye %.1f ps, %.1f ps less the aperture",
             path, tables, step_rise_mv.size(), pattern_bits, eye_width_ps, decision_eye_ps);
    return tables;
  endfunction

  // Check that the figures make sense
  // A rise and fall swapped in the file, or a sign lost, would otherwise give a working but
  // inverted lane.
  function automatic void check(string path);
    int last;

    if (!(temperatures_c[0] <= temperatures_c[1] && temperatures_c[1] <= temperatures_c[2] &&
          temperatures_c[0] < temperatures_c[2]))
      $fatal(1, "lane_params: %s: temperatures_c must run cold, corner, hot", path);
    if (step_rise_mv.size() != step_fall_mv.size())
      $fatal(1, "lane_params: %s: step_rise_mv has %0d points, step_fall_mv %0d", path,
             step_rise_mv.size(), step_fall_mv.size());
    last = step_rise_mv.size() - 1;
    if (step_rise_mv[last] <= 0.0) $fatal(1, "lane_params: %s: step_rise_mv does not rise", path);
    if (step_fall_mv[last] >= 0.0) $fatal(1, "lane_params: %s: step_fall_mv does not fall", path);
    if (step_rise_mv[0] > 1.0 || step_rise_mv[0] < -1.0 || step_fall_mv[0] > 1.0 || step_fall_mv[0] < -1.0)
      $fatal(1, "lane_params: %s: a step does not start at its own starting level", path);
    if (level_low_mv >= 0.0) $fatal(1, "lane_params: %s: level_low_mv must be negative", path);
    if (step_start_ps >= 0.0) $fatal(1, "lane_params: %s: step_start_ps must be negative", path);
    if (noise_rms_mv < 0.0 || jitter_rms_ps < 0.0 || settle_ns < 0.0)
      $fatal(1, "lane_params: %s: noise, jitter and settling must not be negative", path);
    if (lane_latency_ps <= 0.0) $fatal(1, "lane_params: %s: lane_latency_ps must be positive", path);
    if (rck250_after_even_ps <= 0.0) $fatal(1, "lane_params: %s: rck250_after_even_ps must be positive", path);
    if (aperture_ps <= 0.0) $fatal(1, "lane_params: %s: aperture_ps must be positive", path);
    if (aperture_ps >= UI_PS) $fatal(1, "lane_params: %s: aperture_ps must be shorter than one UI", path);
    if (offset_e_mv < 0.0 || offset_o_mv < 0.0)
      $fatal(1, "lane_params: %s: slicer offsets are magnitudes, each lane draws their signs", path);
    for (int t = 0; t < 3; t++)
      for (int c = 0; c < CODES; c++)
        if (clock_e_ps[t][c] <= 0.0 || clock_o_ps[t][c] <= 0.0)
          $fatal(1, "lane_params: %s: clock path delay at code %0d is not positive", path, c);
  endfunction

  // Interpolate linearly in temperature
  function automatic real table_at(real cold, real corner, real hot, real celsius);
    if (!loaded) $fatal(1, "lane_params: tables used before load");
    if (celsius < temperatures_c[0] - 1e-9 || celsius > temperatures_c[2] + 1e-9)
      $fatal(1, "lane_params: temperature %.3f C lies outside %.1f to %.1f C", celsius,
             temperatures_c[0], temperatures_c[2]);
    if (celsius <= temperatures_c[1]) begin
      if (temperatures_c[1] == temperatures_c[0]) return corner;
      return corner + (cold - corner) * (temperatures_c[1] - celsius) / (temperatures_c[1] - temperatures_c[0]);
    end
    return corner + (hot - corner) * (celsius - temperatures_c[1]) / (temperatures_c[2] - temperatures_c[1]);
  endfunction

  // Scale the drift about drift_from_c
  function automatic real across_temperature(real cold, real corner, real hot, real celsius);
    real reference;

    if (drift_scale == 1.0) return table_at(cold, corner, hot, celsius);
    reference = table_at(cold, corner, hot, drift_from_c);
    return reference + drift_scale * (table_at(cold, corner, hot, celsius) - reference);
  endfunction

  function automatic real clock_e(int code, real celsius);
    return across_temperature(clock_e_ps[0][code], clock_e_ps[1][code], clock_e_ps[2][code], celsius);
  endfunction

  function automatic real clock_o(int code, real celsius);
    return across_temperature(clock_o_ps[0][code], clock_o_ps[1][code], clock_o_ps[2][code], celsius);
  endfunction

  function automatic real instant_e(real celsius);
    return across_temperature(instant_e_ps[0], instant_e_ps[1], instant_e_ps[2], celsius);
  endfunction

  function automatic real instant_o(real celsius);
    return across_temperature(instant_o_ps[0], instant_o_ps[1], instant_o_ps[2], celsius);
  endfunction

  // Mean code step of the even chain
  function automatic real mean_step_ps(real celsius);
    return (clock_e(CODES - 1, celsius) - clock_e(0, celsius)) / (CODES - 1);
  endfunction

  function automatic int set_temperature(real celsius);
    temperature_c = celsius;
    return 1;
  endfunction

  // Step response at a time from its zero crossing
  // Before the first point a step is at its own starting level (0), after the last it holds.
  function automatic real step_mv(bit rising, real since_ps);
    real position;
    real fraction;
    int  k;
    int  last;

    position = since_ps - step_start_ps;
    last = step_rise_mv.size() - 1;
    if (position <= 0.0) return 0.0;
    if (position >= last) return rising ? step_rise_mv[last] : step_fall_mv[last];
    k = $rtoi(position);
    fraction = position - k;
    if (rising) return step_rise_mv[k] + fraction * (step_rise_mv[k + 1] - step_rise_mv[k]);
    return step_fall_mv[k] + fraction * (step_fall_mv[k + 1] - step_fall_mv[k]);
  endfunction

  function automatic real step_end_ps();
    return step_start_ps + step_rise_mv.size() - 1;
  endfunction

  function automatic real level_mv(bit value);
    return value ? level_high_mv : level_low_mv;
  endfunction

  // PRBS7 of x^7 + x^6 + 1 from all ones
  function automatic void fill_prbs7();
    int state;

    state = 'h7f;
    for (int i = 0; i < 127; i++) begin
      state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 'h7f;
      prbs7_bits[i] = state[0];
    end
  endfunction

  // Bit sequence of the pad waveform testbench
  bit sequence_bits[];

  // Read a sequence of 0 and 1 characters, white space between them ignored
  function automatic int load_sequence(string path);
    int file;
    int character;
    int count;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lane_params: cannot open bit sequence '%s'", path);
    count = 0;
    for (character = $fgetc(file); character >= 0; character = $fgetc(file))
      if (character == "0" || character == "1") count++;
      else if (!(character == " " || character == "\t" || character == "\n" || character == "\r"))
        $fatal(1, "lane_params: %s: character %0d is not a bit", path, character);
    if (count == 0) $fatal(1, "lane_params: %s holds no bits", path);
    void'($rewind(file));
    sequence_bits = new[count];
    count = 0;
    for (character = $fgetc(file); character >= 0; character = $fgetc(file))
      if (character == "0" || character == "1") begin
        sequence_bits[count] = character == "1";
        count++;
      end
    $fclose(file);
    return count;
  endfunction

  // Pad voltage of the sequence by direct superposition, bit k crossing at k UI
  // The line holds a long 0 before bit 0. This is the reference that the pattern table is
  // checked against.
  function automatic real superpose_mv(real at_ps);
    int  first;
    int  last;
    bit  previous_bit;
    real value;

    last = $rtoi($floor((at_ps - step_start_ps) / UI_PS));
    first = $rtoi($floor((at_ps - step_end_ps()) / UI_PS)) + 1;
    if (last > sequence_bits.size() - 1) last = sequence_bits.size() - 1;
    if (first < 0) first = 0;
    value = level_mv(first > 0 ? sequence_bits[first - 1] : 1'b0);
    for (int n = first; n <= last; n++) begin
      previous_bit = n > 0 ? sequence_bits[n - 1] : 1'b0;
      if (sequence_bits[n] != previous_bit) value += step_mv(sequence_bits[n], at_ps - n * UI_PS);
    end
    return value;
  endfunction

  // Build the pattern table
  // The pad voltage at a phase after the start of the newest bit's step depends only on the
  // last pattern_bits bits, bit 0 of the pattern being the newest. Every bit crossing lies on
  // the 1 ps grid of the steps, so linear interpolation in the table is exact.

  function automatic void build_patterns();
    int  last;
    int  settled;
    int  patterns;
    int  older;
    int  newer;
    int  p;
    real since;
    real rise_row[PHASES];
    real fall_row[PHASES];

    // Find where both steps have settled
    last = step_rise_mv.size() - 1;
    settled = 0;
    for (int k = 0; k <= last; k++)
      if (step_rise_mv[k] - step_rise_mv[last] > SETTLED_MV || step_rise_mv[last] - step_rise_mv[k] > SETTLED_MV ||
          step_fall_mv[k] - step_fall_mv[last] > SETTLED_MV || step_fall_mv[last] - step_fall_mv[k] > SETTLED_MV)
        settled = k + 1;
    pattern_bits = 1 + (settled + $rtoi(UI_PS) - 1) / $rtoi(UI_PS);
    if (pattern_bits < 2) pattern_bits = 2;

    // Cut a very long tail, and say how much it leaves out
    // Every transition older than the cut may leave its tail, so the bound adds the largest tail
    // of each older bit.
    truncated_mv = 0.0;
    if (pattern_bits > MOST_PATTERN_BITS) begin
      pattern_bits = MOST_PATTERN_BITS;
      for (int bit_start = (pattern_bits - 1) * $rtoi(UI_PS); bit_start <= last; bit_start += $rtoi(UI_PS)) begin
        real tail_mv;
        tail_mv = 0.0;
        for (int k = bit_start; k < bit_start + $rtoi(UI_PS) && k <= last; k++) begin
          if (step_rise_mv[last] - step_rise_mv[k] > tail_mv) tail_mv = step_rise_mv[last] - step_rise_mv[k];
          if (step_rise_mv[k] - step_rise_mv[last] > tail_mv) tail_mv = step_rise_mv[k] - step_rise_mv[last];
          if (step_fall_mv[last] - step_fall_mv[k] > tail_mv) tail_mv = step_fall_mv[last] - step_fall_mv[k];
          if (step_fall_mv[k] - step_fall_mv[last] > tail_mv) tail_mv = step_fall_mv[k] - step_fall_mv[last];
        end
        truncated_mv += tail_mv;
      end
      $display("lane_params: steps cut to %0d bits, leaving out up to %.3f mV of their tails", pattern_bits,
               truncated_mv);
    end
    pattern_mask = (1 << pattern_bits) - 1;
    patterns = 1 << pattern_bits;
    pattern_table = new[patterns * PHASES];

    // Start from one bit, its settled level
    for (int f = 0; f < PHASES; f++) begin
      pattern_table[f] = level_low_mv;
      pattern_table[PHASES + f] = level_high_mv;
    end

    // Add one older bit at a time
    // The older bit's level replaces the next bit's, and the transition between them adds its
    // step. A pattern with an older 0 is built in place, so its twin with an older 1 goes first.
    for (int b = 1; b < pattern_bits; b++) begin
      for (int f = 0; f < PHASES; f++) begin
        since = f + step_start_ps + (b - 1) * UI_PS;
        rise_row[f] = step_mv(1'b1, since);
        fall_row[f] = step_mv(1'b0, since);
      end
      for (int q = 0; q < (1 << b); q++) begin
        newer = (q >> (b - 1)) & 1;
        for (older = 1; older >= 0; older--) begin
          p = q | (older << b);
          for (int f = 0; f < PHASES; f++) begin
            pattern_table[p * PHASES + f] = pattern_table[q * PHASES + f] - level_mv(newer[0]) + level_mv(older[0]);
            if (older == 0 && newer == 1) pattern_table[p * PHASES + f] += rise_row[f];
            if (older == 1 && newer == 0) pattern_table[p * PHASES + f] += fall_row[f];
          end
        end
      end
    end
  endfunction

  // Pad voltage that each decision sees over the slicer's aperture
  // The slicer integrates for aperture_ps and its sampling instant closes that window, so a
  // decision holds only when the pad keeps one sign over the aperture_ps before the sample. The
  // table keeps the smaller magnitude of the window's two ends, and 0 V where they differ in sign,
  // which leaves the decision to the slicer's offset and noise. A window that starts before the
  // newest step reads the pattern without its newest bit, the oldest bit repeated.
  function automatic void build_decisions();
    int  whole;
    real fraction;
    int  earlier;
    int  at;
    real start_mv;
    real end_mv;

    decision_table = new[pattern_table.size()];
    whole = $rtoi(aperture_ps);
    fraction = aperture_ps - whole;
    for (int p = 0; p <= pattern_mask; p++) begin
      earlier = (p >> 1) | (p & (1 << (pattern_bits - 1)));
      for (int f = 0; f < PHASES; f++) begin
        at = f - whole - 1;
        if (at >= 0) at += p * PHASES;
        else at += earlier * PHASES + PHASES - 1;
        start_mv = pattern_table[at + 1] + fraction * (pattern_table[at] - pattern_table[at + 1]);
        end_mv = pattern_table[p * PHASES + f];
        if ((start_mv > 0.0) != (end_mv > 0.0)) decision_table[p * PHASES + f] = 0.0;
        else if (start_mv > end_mv == end_mv > 0.0) decision_table[p * PHASES + f] = end_mv;
        else decision_table[p * PHASES + f] = start_mv;
      end
    end
  endfunction

  // Look up the table at a pattern and a phase in 0 to 500 ps
  function automatic real pattern_mv(int pattern, real phase_ps);
    int  k;
    real fraction;

    k = $rtoi(phase_ps);
    if (k >= PHASES - 1) k = PHASES - 2;
    fraction = phase_ps - k;
    k += pattern * PHASES;
    return pattern_table[k] + fraction * (pattern_table[k + 1] - pattern_table[k]);
  endfunction

  // Pad voltage of a repeated PRBS7 from the table, bit k crossing at k UI
  function automatic real prbs7_mv(real at_ps);
    int  newest;
    int  pattern;
    real phase;

    newest = $rtoi($floor((at_ps - step_start_ps) / UI_PS));
    phase = at_ps - step_start_ps - newest * UI_PS;
    pattern = 0;
    for (int i = pattern_bits - 1; i >= 0; i--)
      pattern = (pattern << 1) | int'(prbs7_bits[((newest - i) % 127 + 127) % 127]);
    return pattern_mv(pattern, phase);
  endfunction

  // Check the table against direct superposition
  // Three periods of PRBS7 are superposed, and the third is compared at 997 points.
  function automatic void check_patterns();
    real at_ps;
    real error;

    sequence_bits = new[3 * 127];
    foreach (sequence_bits[n]) sequence_bits[n] = prbs7_bits[n % 127];
    for (int i = 0; i < 997; i++) begin
      at_ps = 254.0 * UI_PS + i * 63.37;
      error = superpose_mv(at_ps) - prbs7_mv(at_ps);
      if (error > 0.02 + truncated_mv || error < -0.02 - truncated_mv)
        $fatal(1, "lane_params: pattern table is %.4f mV off the superposed steps at %.2f ps", error, at_ps);
    end
  endfunction

  // Width at 0 V of the noiseless PRBS7 eye
  // Every transition of one period is found by bisection, and the eye is one UI less their
  // spread. A period without its 64 crossings has a closed eye, which is given as 0.
  function automatic real pattern_eye_width_ps();
    real earliest;
    real latest;
    real low;
    real high;
    real middle;
    bit  rising;
    int  transitions;

    earliest = 1e30;
    latest = -1e30;
    transitions = 0;
    for (int n = 200; n < 327; n++) begin
      low = n * UI_PS - 0.5 * UI_PS;
      high = n * UI_PS + 0.5 * UI_PS;
      if ((prbs7_mv(low) < 0.0) == (prbs7_mv(high) < 0.0)) continue;
      rising = prbs7_mv(high) > 0.0;
      for (int i = 0; i < 40; i++) begin
        middle = 0.5 * (low + high);
        if ((prbs7_mv(middle) > 0.0) == rising) high = middle;
        else low = middle;
      end
      middle = 0.5 * (low + high) - n * UI_PS;
      if (middle < earliest) earliest = middle;
      if (middle > latest) latest = middle;
      transitions++;
    end
    if (transitions != 64 || latest - earliest >= UI_PS) return 0.0;
    return UI_PS - (latest - earliest);
  endfunction

  // Fill the Gaussian table, normalised to zero mean and unit deviation
  function automatic void fill_gaussians();
    longint unsigned state;
    real u1;
    real u2;
    real mean;
    real square;

    state = 64'd88172645463325252;
    mean = 0.0;
    square = 0.0;
    for (int i = 0; i < (1 << GAUSSIAN_BITS); i++) begin
      state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
      u1 = (real'(state >> 11) + 1.0) / 9007199254740993.0;
      state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
      u2 = real'(state >> 11) / 9007199254740993.0;
      gaussian_table[i] = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
      mean += gaussian_table[i];
    end
    mean /= (1 << GAUSSIAN_BITS);
    foreach (gaussian_table[i]) begin
      gaussian_table[i] -= mean;
      square += gaussian_table[i] * gaussian_table[i];
    end
    square = $sqrt(square / (1 << GAUSSIAN_BITS));
    foreach (gaussian_table[i]) gaussian_table[i] /= square;
  endfunction

  // Banded lanes and the sweep record of the testbench
  // A lane with fault 3 decides at random at every code outside its band of band_codes codes
  // from band_low. While sweep_recording is set, each lane notes every decision against the bit
  // that was sent, by code and slicer (0 even, 1 odd). A lag is the index of the bit sent less
  // the sample's own count, in bits for full rate and in bit pairs for half speed. It moves by
  // one where the sample crosses into the neighbouring bit.
  localparam int RECORD_LANES = 17;

  int band_low[RECORD_LANES];
  int band_codes[RECORD_LANES];
  bit sweep_recording = 0;
  int sweep_decisions[RECORD_LANES][2][CODES];
  int sweep_wrong[RECORD_LANES][2][CODES];
  int sweep_ones[RECORD_LANES][2][CODES];
  int sweep_bit_lag[RECORD_LANES][2][CODES];
  int sweep_pair_lag[RECORD_LANES][2][CODES];
  bit sweep_bit_lag_moved[RECORD_LANES][2][CODES];
  bit sweep_pair_lag_moved[RECORD_LANES][2][CODES];

  function automatic int clear_sweep();
    for (int lane = 0; lane < RECORD_LANES; lane++)
      for (int slicer = 0; slicer < 2; slicer++)
        for (int code = 0; code < CODES; code++) begin
          sweep_decisions[lane][slicer][code] = 0;
          sweep_wrong[lane][slicer][code] = 0;
          sweep_ones[lane][slicer][code] = 0;
          sweep_bit_lag_moved[lane][slicer][code] = 0;
          sweep_pair_lag_moved[lane][slicer][code] = 0;
        end
    return 1;
  endfunction

  // Note one decision, the bit sent being number sent_index and the sample lying in 1 GHz
  // cycle number cycle
  function automatic int note_sweep(int lane, int code, int slicer, bit decided, bit sent,
                                    int sent_index, int cycle);
    int bits;
    int pairs;

    if (lane < 0 || lane >= RECORD_LANES) $fatal(1, "lane_params: lane %0d has no record", lane);
    bits = sent_index - (2 * cycle + slicer);
    pairs = (sent_index >>> 1) - cycle;
    if (sweep_decisions[lane][slicer][code] == 0) begin
      sweep_bit_lag[lane][slicer][code] = bits;
      sweep_pair_lag[lane][slicer][code] = pairs;
    end
    if (bits != sweep_bit_lag[lane][slicer][code]) sweep_bit_lag_moved[lane][slicer][code] = 1;
    if (pairs != sweep_pair_lag[lane][slicer][code]) sweep_pair_lag_moved[lane][slicer][code] = 1;
    sweep_decisions[lane][slicer][code]++;
    if (decided != sent) sweep_wrong[lane][slicer][code]++;
    if (decided) sweep_ones[lane][slicer][code]++;
    return 1;
  endfunction

endpackage
