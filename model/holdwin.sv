// number syntax shared by the parameter reader and the harness's plusargs; it stays in the
// model's file so that a system bench needs only this file
/* verilator lint_off DECLFILENAME */
package holdwin_text;
  timeunit 1fs;
  timeprecision 1fs;

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // a decimal number with optional sign, fraction and exponent, and nothing after it
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;

    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  // unsigned decimal integer, refused when it overflows 64 bits
  function automatic bit to_count(string text, output longint unsigned value);
    longint unsigned digit;

    value = 0;
    if (text.len() == 0) return 0;
    for (int position = 0; position < text.len(); position++) begin
      if (!is_digit(text[position])) return 0;
      digit = 64'(text[position]) - 64'("0");
      if (value > (64'hFFFF_FFFF_FFFF_FFFF - digit) / 10) return 0;
      value = value * 10 + digit;
    end
    return 1;
  endfunction

  function automatic void split(string line, ref string tokens[$]);
    int start = -1;

    tokens.delete();
    for (int position = 0; position <= line.len(); position++) begin
      if (position == line.len() || is_space(line[position])) begin
        if (start >= 0) tokens.push_back(line.substr(start, position - 1));
        start = -1;
      end
      else if (start < 0) begin
        start = position;
      end
    end
  endfunction

endpackage
/* verilator lint_on DECLFILENAME */


module holdwin (
  input  bit     clock,
  input  real    vin,
  output real    held,
  output bit     ready,
  output longint index
);
  import holdwin_text::*;

  timeunit 1fs;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam real UNIT_INTERVAL = 1.0 / 9007199254740992.0;

  // parameters of the fitted corner
  string corner;
  string source;
  real period_ps;
  real gain;
  real cubic;
  real residue;
  real offset_v;
  real droop;
  real droop_offset_v;
  real hold_ps;
  real noise_v;
  real window_step_ps;
  real window_start_ps;
  real window_table[$];

  // set by configure
  bit configured = 0;
  int steps_per_period;
  int first_step;
  int last_step;
  real weights[];
  real weight_sum;
  real decide_ps;
  bit noise_on;
  longint unsigned noise_state;

  // running state
  int step;
  longint period;
  real weighted_input;
  real weighted_cube;
  real y_previous;

  always @(posedge clock) take_step(vin);

  task automatic take_step(real v);
    real weight;

    if (!configured) $fatal(1, "holdwin: clocked before configure");
    ready <= 0;

    if (step >= first_step && step <= last_step) begin
      weight = weights[step - first_step];
      weighted_input += weight * v;
      weighted_cube += weight * v * v * v;
    end
    if (step == last_step) close_window();

    step++;
    if (step == steps_per_period) begin
      step = 0;
      period++;
    end
  endtask

  task automatic close_window();
    real u, c, y, q;
    real held_input, shortfall, memory, noise, droop_move;

    u = weighted_input / weight_sum;
    c = weighted_cube / weight_sum;

    held_input = gain * u;                                        // window average
    shortfall = -gain * cubic * c;                                // cubic compression
    memory = residue * y_previous;                                // residue of period n-1
    noise = noise_on ? gain * noise_v * standard_normal() : 0.0;  // input-referred noise
    y = held_input + shortfall + memory + offset_v + noise;

    droop_move = (droop * y + droop_offset_v) * decide_ps / hold_ps;  // droop until the decision
    q = y + droop_move;

    held <= q;
    index <= period;
    ready <= 1;
    y_previous = y;
    weighted_input = 0.0;
    weighted_cube = 0.0;
  endtask

  // splitmix64, so that a seed gives the same draws in every simulator
  function automatic longint unsigned next_random();
    longint unsigned mixed;

    noise_state += 64'h9E37_79B9_7F4A_7C15;
    mixed = noise_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    return mixed ^ (mixed >> 31);
  endfunction

  // Box-Muller, with the first uniform in (0, 1] so that its logarithm stays finite
  function automatic real standard_normal();
    real radius_draw, angle_draw;

    radius_draw = real'((next_random() >> 11) + 1) * UNIT_INTERVAL;
    angle_draw = real'(next_random() >> 11) * UNIT_INTERVAL;
    return $sqrt(-2.0 * $ln(radius_draw)) * $cos(2.0 * PI * angle_draw);
  endfunction

  task automatic configure(string parameters, longint unsigned seed, bit noise, real decide, longint step_fs);
    longint period_fs;
    real tau, position, span, fraction;
    int below;

    read_parameters(parameters);
    $display("holdwin: %s, corner %s, fitted on %s", parameters, corner, source);

    // input instants of one period, the same in every period
    period_fs = longint'(period_ps * 1000.0);
    if (step_fs < 1 || period_fs % step_fs != 0)
      $fatal(1, "%s: input step %0d fs does not divide period_ps %g", parameters, step_fs, period_ps);
    steps_per_period = int'(period_fs / step_fs);

    // window weight at each instant; an instant within 1e-9 of a table step of either end
    // counts as inside, so that rounding in tau does not drop an end sample
    span = real'(window_table.size() - 1);
    first_step = -1;
    last_step = -1;
    for (int instant = 0; instant < steps_per_period; instant++) begin
      tau = real'(instant) * real'(step_fs) * 1e-3 - window_start_ps;
      position = tau / window_step_ps;
      if (position >= -1e-9 && position <= span + 1e-9) begin
        if (first_step < 0) first_step = instant;
        last_step = instant;
      end
    end
    if (first_step < 0)
      $fatal(1, "%s: key 'window_step_ps': no input instant at a %0d fs step falls inside the window table",
             parameters, step_fs);

    weights = new[last_step - first_step + 1];
    weight_sum = 0.0;
    for (int instant = first_step; instant <= last_step; instant++) begin
      tau = real'(instant) * real'(step_fs) * 1e-3 - window_start_ps;
      position = tau / window_step_ps;
      position = position < 0.0 ? 0.0 : position > span ? span : position;
      below = int'($floor(position));
      if (below > window_table.size() - 2) below = window_table.size() - 2;
      fraction = position - real'(below);
      weights[instant - first_step] = (1.0 - fraction) * window_table[below] + fraction * window_table[below + 1];
      weight_sum += weights[instant - first_step];
    end
    if (!(weight_sum > 0.0))
      $fatal(1, "%s: key 'window': the weights at a %0d fs step do not sum to a positive value",
             parameters, step_fs);

    noise_state = seed;
    noise_on = noise;
    decide_ps = decide;

    step = 0;
    period = 0;
    weighted_input = 0.0;
    weighted_cube = 0.0;
    y_previous = 0.0;
    configured = 1;
  endtask

  task automatic read_parameters(string path);
    string keys[$] = '{"corner", "source", "period_ps", "gain", "cubic", "residue", "offset_v", "droop",
                       "droop_offset_v", "hold_ps", "noise_v", "window_step_ps", "window_start_ps",
                       "window_count", "window"};
    string text_of[string];
    string tokens[$];
    string line;
    string key;
    int file;
    int number = 0;
    longint unsigned window_count;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: parameter file not found or not readable", path);

    window_table.delete();
    while ($fgets(line, file) > 0) begin
      number++;

      // comment to the end of the line
      for (int position = 0; position < line.len(); position++) begin
        if (line[position] == "#") begin
          line = position == 0 ? "" : line.substr(0, position - 1);
          break;
        end
      end

      split(line, tokens);
      if (tokens.size() == 0) continue;
      key = tokens[0];
      if (keys.find_first_index(known) with (known == key).size() == 0)
        $fatal(1, "%s:%0d: unknown key '%s'", path, number, key);
      if (tokens.size() != 2)
        $fatal(1, "%s:%0d: key '%s' takes exactly one value", path, number, key);

      if (key == "window") window_table.push_back(number_of(path, key, tokens[1]));
      else if (text_of.exists(key)) $fatal(1, "%s:%0d: key '%s' is repeated", path, number, key);
      else text_of[key] = tokens[1];
    end
    $fclose(file);

    foreach (keys[k])
      if (keys[k] != "window" && !text_of.exists(keys[k]))
        $fatal(1, "%s: key '%s' is missing", path, keys[k]);

    corner = text_of["corner"];
    source = text_of["source"];
    period_ps = number_of(path, "period_ps", text_of["period_ps"]);
    gain = number_of(path, "gain", text_of["gain"]);
    cubic = number_of(path, "cubic", text_of["cubic"]);
    residue = number_of(path, "residue", text_of["residue"]);
    offset_v = number_of(path, "offset_v", text_of["offset_v"]);
    droop = number_of(path, "droop", text_of["droop"]);
    droop_offset_v = number_of(path, "droop_offset_v", text_of["droop_offset_v"]);
    hold_ps = number_of(path, "hold_ps", text_of["hold_ps"]);
    noise_v = number_of(path, "noise_v", text_of["noise_v"]);
    window_step_ps = number_of(path, "window_step_ps", text_of["window_step_ps"]);
    window_start_ps = number_of(path, "window_start_ps", text_of["window_start_ps"]);
    if (!to_count(text_of["window_count"], window_count))
      $fatal(1, "%s: key 'window_count' has '%s' where a whole number is expected", path, text_of["window_count"]);

    // ranges
    if (!(period_ps > 0.0) || period_ps * 1000.0 != $floor(period_ps * 1000.0 + 0.5))
      $fatal(1, "%s: key 'period_ps' must be a positive whole number of fs, not %g", path, period_ps);
    if (gain == 0.0) $fatal(1, "%s: key 'gain' must not be zero", path);
    if (!(hold_ps > 0.0)) $fatal(1, "%s: key 'hold_ps' must be positive, not %g", path, hold_ps);
    if (noise_v < 0.0) $fatal(1, "%s: key 'noise_v' must not be negative, not %g", path, noise_v);
    if (!(window_step_ps > 0.0))
      $fatal(1, "%s: key 'window_step_ps' must be positive, not %g", path, window_step_ps);
    if (window_start_ps < 0.0)
      $fatal(1, "%s: key 'window_start_ps' must not be negative, not %g", path, window_start_ps);
    if (window_count < 2) $fatal(1, "%s: key 'window_count' must be at least 2, not %0d", path, window_count);
    if (window_count != longint'(window_table.size()))
      $fatal(1, "%s: key 'window' appears %0d times where window_count is %0d",
             path, window_table.size(), window_count);
    if (!(window_start_ps + real'(window_count - 1) * window_step_ps < period_ps))
      $fatal(1, "%s: key 'window_count': the table ends at %g ps, outside the %g ps period",
             path, window_start_ps + real'(window_count - 1) * window_step_ps, period_ps);
    if (!(window_table.sum() > 0.0)) $fatal(1, "%s: key 'window': the table does not sum to a positive value", path);
  endtask

  function automatic real number_of(string path, string key, string text);
    real value;

    if (!is_number(text)) $fatal(1, "%s: key '%s' has the unparsable number '%s'", path, key, text);
    value = text.atoreal();
    if (!is_finite(value)) $fatal(1, "%s: key '%s' has the non-finite number '%s'", path, key, text);
    return value;
  endfunction

endmodule
