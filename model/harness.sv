module harness;
  import holdwin_text::*;

  timeunit 1fs;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;

  bit clock = 0;
  real vin = 0.0;
  real held;
  bit ready;
  longint index;

  holdwin model (.clock, .vin, .held, .ready, .index);

  string parameters;
  string out;
  longint unsigned periods;
  longint unsigned skip;
  longint unsigned step_fs;
  longint unsigned seed;
  longint unsigned noise;
  real decide_ps;
  real dc;
  real frequency[2];
  real amplitude[2];
  real phase[2];

  function automatic string text_plusarg(string name);
    string text = "";

    if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0)
      $fatal(1, "harness: +%s=... is required", name);
    return text;
  endfunction

  function automatic longint unsigned count_plusarg(string name, longint unsigned fallback, bit required);
    string text;
    longint unsigned value;

    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "harness: +%s=N is required", name);
      return fallback;
    end
    if (!to_count(text, value)) $fatal(1, "harness: +%s=%s is not a whole number", name, text);
    return value;
  endfunction

  function automatic real real_plusarg(string name, real fallback);
    string text;
    real value;

    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!is_number(text)) $fatal(1, "harness: +%s=%s is not a number", name, text);
    value = text.atoreal();
    if (!is_finite(value)) $fatal(1, "harness: +%s=%s is not finite", name, text);
    return value;
  endfunction

  function automatic real input_at(longint unsigned step);
    real time_s = real'(step * step_fs) * 1e-15;
    real value = dc;

    for (int tone = 0; tone < 2; tone++)
      value += amplitude[tone] * $sin(2.0 * PI * frequency[tone] * time_s + phase[tone] * PI / 180.0);
    return value;
  endfunction

  initial begin
    longint unsigned step;
    longint unsigned written;
    longint unsigned high_fs, low_fs;
    int file;

    parameters = text_plusarg("parameters");
    out = text_plusarg("out");
    periods = count_plusarg("periods", 0, 1);
    skip = count_plusarg("skip", 0, 0);
    step_fs = count_plusarg("step_fs", 500, 0);
    seed = count_plusarg("seed", 1, 0);
    noise = count_plusarg("noise", 1, 0);
    decide_ps = real_plusarg("decide_ps", 0.0);
    dc = real_plusarg("dc", 0.0);
    frequency[0] = real_plusarg("freq1", 0.0);
    amplitude[0] = real_plusarg("amplitude1", 0.0);
    phase[0] = real_plusarg("phase1", 0.0);
    frequency[1] = real_plusarg("freq2", 0.0);
    amplitude[1] = real_plusarg("amplitude2", 0.0);
    phase[1] = real_plusarg("phase2", 0.0);

    if (periods < 1) $fatal(1, "harness: +periods must be at least 1");
    if (step_fs < 1 || step_fs > 500) $fatal(1, "harness: +step_fs=%0d is outside 1 to 500", step_fs);
    if (noise > 1) $fatal(1, "harness: +noise=%0d must be 0 or 1", noise);
    if (decide_ps < 0.0) $fatal(1, "harness: +decide_ps=%g must not be negative", decide_ps);

    model.configure(parameters, seed, noise == 1, decide_ps, longint'(step_fs));

    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "harness: cannot write %s", out);

    // the model samples on the rising edge; with a 1 fs step the low phase is a zero delay
    high_fs = (step_fs + 1) / 2;
    low_fs = step_fs - high_fs;
    step = 0;
    written = 0;
    while (written < periods) begin
      vin = input_at(step);
      clock = 1;
      #(high_fs);
      if (ready && longint'(skip) <= index) begin
        $fdisplay(file, "%0d %.17e", index, held);
        written++;
      end
      clock = 0;
      #(low_fs);
      step++;
    end

    $fclose(file);
    $finish;
  end

endmodule
