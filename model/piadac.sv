`timescale 1ps/1fs

module piadac_model #(
  // ps between port refreshes, 0 for events and explicit refresh calls only
  parameter real REFRESH_STEP = 1.0
) (
  input logic clk,
  input logic [5:0] d,
  output real outp,
  output real outn
);

  localparam int UNITS = 63;
  localparam int CELLS = 10;

  // parameters, SI units except times in ps
  real vdda, vref;
  real rload_p, rload_n;
  real tau_p, tau_n;
  real t_ins;
  real unit_current [1:UNITS];
  real on_delay [1:CELLS];
  real off_delay [1:CELLS];
  real conductance [1:CELLS];
  bit ready = 0;

  // each output moves from its start level toward its target
  real start_p, start_n, target_p, target_n, since;

  // CK at the cells
  logic ck = 1'b0;
  logic last_ck = 1'b0;

  logic [CELLS:1] latched;
  logic [CELLS:1] steered;

  function automatic int owner(input int unit);
    if (unit <= 56) return (unit - 1) / 8 + 1;
    if (unit <= 60) return 8;
    if (unit <= 62) return 9;
    return 10;
  endfunction

  // pseudo-thermometer map: T1..T7, then B2, B1, B0
  function automatic logic [CELLS:1] decode(input logic [5:0] code);
    logic both, msb, either;
    both = code[5] & code[4];
    msb = code[5];
    either = code[5] | code[4];
    return {code[0], code[1], code[2], either, msb, both, code[3], either, msb, both};
  endfunction

  function automatic real level_p(input real now);
    return target_p + (start_p - target_p) * $exp(-(now - since) / tau_p);
  endfunction

  function automatic real level_n(input real now);
    return target_n + (start_n - target_n) * $exp(-(now - since) / tau_n);
  endfunction

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  task automatic refresh;
    outp = level_p($realtime);
    outn = level_n($realtime);
  endtask

  // each target solves v = VDDA - R (I + G (v - vref)) over the cells steered to that output
  task automatic retarget;
    real now, current_p, current_n, slope_p, slope_n;
    now = $realtime;
    start_p = level_p(now);
    start_n = level_n(now);
    since = now;

    if ($isunknown(steered)) begin
      target_p = 0.0 / 0.0;
      target_n = 0.0 / 0.0;
      start_p = target_p;
      start_n = target_n;
    end else begin
      current_p = 0.0;
      current_n = 0.0;
      slope_p = 0.0;
      slope_n = 0.0;
      for (int unit = 1; unit <= UNITS; unit++)
        if (steered[owner(unit)]) current_p += unit_current[unit];
        else current_n += unit_current[unit];
      for (int k = 1; k <= CELLS; k++)
        if (steered[k]) slope_p += conductance[k];
        else slope_n += conductance[k];
      target_p = (vdda - rload_p * (current_p - slope_p * vref)) / (1.0 + rload_p * slope_p);
      target_n = (vdda - rload_n * (current_n - slope_n * vref)) / (1.0 + rload_n * slope_n);

      // an unknown steering leaves no known level to start from, so start settled
      if (!finite(start_p)) start_p = target_p;
      if (!finite(start_n)) start_n = target_n;
    end
    refresh;
  endtask

  // parameter file
  bit seen_vdda, seen_vref, seen_rload, seen_tau, seen_t_ins;
  bit seen_unit [1:UNITS];
  bit seen_cell [1:CELLS];

  task automatic fail(input string path, input int number, input string text, input string reason);
    $fatal(1, "piadac_model: %s line %0d: %s ('%s')", path, number, reason, text.substr(0, text.len() - 2));
  endtask

  task automatic read_line(input string path, input int number, input string text, input string key);
    int index;
    string extra;
    real first, second, third;

    if (key == "vdda" || key == "vref") begin
      if ($sscanf(text, "%s %f %s", key, first, extra) != 2 || !finite(first))
        fail(path, number, text, "expected the keyword and one number");
      if (first <= 0.0) fail(path, number, text, "voltage must be positive");
      if (key == "vdda") begin
        if (seen_vdda) fail(path, number, text, "duplicated vdda");
        seen_vdda = 1;
        vdda = first;
      end else begin
        if (seen_vref) fail(path, number, text, "duplicated vref");
        seen_vref = 1;
        vref = first;
      end
    end else if (key == "rload" || key == "tau") begin
      if ($sscanf(text, "%s %f %f %s", key, first, second, extra) != 3 || !finite(first) || !finite(second))
        fail(path, number, text, "expected the keyword and two numbers (outp, outn)");
      if (first <= 0.0 || second <= 0.0) fail(path, number, text, "both values must be positive");
      if (key == "rload") begin
        if (seen_rload) fail(path, number, text, "duplicated rload");
        seen_rload = 1;
        rload_p = first;
        rload_n = second;
      end else begin
        if (seen_tau) fail(path, number, text, "duplicated tau");
        seen_tau = 1;
        tau_p = first * 1e12;
        tau_n = second * 1e12;
      end
    end else if (key == "t_ins") begin
      if ($sscanf(text, "%s %f %s", key, first, extra) != 2 || !finite(first))
        fail(path, number, text, "expected the keyword and one number");
      if (first <= 0.0) fail(path, number, text, "insertion delay must be positive");
      if (seen_t_ins) fail(path, number, text, "duplicated t_ins");
      seen_t_ins = 1;
      t_ins = first * 1e12;
    end else if (key == "unit") begin
      if ($sscanf(text, "%s %d %f %s", key, index, first, extra) != 3 || !finite(first))
        fail(path, number, text, "expected 'unit <n> <A>'");
      if (index < 1 || index > UNITS) fail(path, number, text, "unit number outside 1 to 63");
      if (seen_unit[index]) fail(path, number, text, "duplicated unit");
      if (first <= 0.0) fail(path, number, text, "unit current must be positive");
      seen_unit[index] = 1;
      unit_current[index] = first;
    end else if (key == "cell") begin
      if ($sscanf(text, "%s %d %f %f %f %s", key, index, first, second, third, extra) != 5
          || !finite(first) || !finite(second) || !finite(third))
        fail(path, number, text, "expected 'cell <k> <on s> <off s> <g S>'");
      if (index < 1 || index > CELLS) fail(path, number, text, "cell number outside 1 to 10");
      if (seen_cell[index]) fail(path, number, text, "duplicated cell");
      if (first < 0.0 || second < 0.0) fail(path, number, text, "delays must not be negative");
      if (third < 0.0) fail(path, number, text, "output conductance must not be negative");
      seen_cell[index] = 1;
      on_delay[index] = first * 1e12;
      off_delay[index] = second * 1e12;
      conductance[index] = third;
    end else begin
      fail(path, number, text, "unknown keyword");
    end
  endtask

  task automatic load(input string path);
    int file, number;
    string text, key;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "piadac_model: cannot open parameter file '%s'", path);
    seen_vdda = 0;
    seen_vref = 0;
    seen_rload = 0;
    seen_tau = 0;
    seen_t_ins = 0;
    foreach (seen_unit[n]) seen_unit[n] = 0;
    foreach (seen_cell[k]) seen_cell[k] = 0;

    number = 0;
    text = "";
    while ($fgets(text, file) != 0) begin
      number++;
      // a line cut off by the end of the file has no newline for fail() to trim
      if (text[text.len() - 1] != "\n") text = {text, "\n"};
      if ($sscanf(text, "%s", key) == 1 && key[0] != "#") read_line(path, number, text, key);
      text = "";
    end
    $fclose(file);

    if (!seen_vdda) $fatal(1, "piadac_model: %s has no vdda line", path);
    if (!seen_vref) $fatal(1, "piadac_model: %s has no vref line", path);
    if (!seen_rload) $fatal(1, "piadac_model: %s has no rload line", path);
    if (!seen_tau) $fatal(1, "piadac_model: %s has no tau line", path);
    if (!seen_t_ins) $fatal(1, "piadac_model: %s has no t_ins line", path);
    foreach (seen_unit[n]) if (!seen_unit[n]) $fatal(1, "piadac_model: %s has no line for unit %0d", path, n);
    foreach (seen_cell[k]) if (!seen_cell[k]) $fatal(1, "piadac_model: %s has no line for cell %0d", path, k);
  endtask

  task automatic load_ideal;
    vdda = 1.2;
    vref = 1.0;
    rload_p = 200.0;
    rload_n = 200.0;
    tau_p = 60.0;
    tau_n = 60.0;
    t_ins = 300.0;
    foreach (unit_current[n]) unit_current[n] = 2.0e-3 / UNITS;
    foreach (on_delay[k]) begin
      on_delay[k] = 150.0;
      off_delay[k] = 150.0;
      conductance[k] = 0.0;
    end
  endtask

  // start with every cell toward OUTN, settled
  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) load(path);
    else load_ideal;
    latched = '0;
    steered = '0;
    since = 0.0;
    start_p = 0.0 / 0.0;
    start_n = 0.0 / 0.0;
    retarget;
    ready = 1;
  end

  // CK is CLK inverted and delayed by the insertion, every edge kept
  always @(clk) if (ready) ck <= #(t_ins) !clk;

  // the master latches close on the code at CK rising (a 0 to 1 change, not one from X), and
  // each switch pair crosses its own on or off delay later
  always @(ck) begin
    if (last_ck === 1'b0 && ck === 1'b1) begin
      logic [CELLS:1] next;
      next = decode(d);
      for (int k = 1; k <= CELLS; k++)
        if (next[k] !== latched[k])
          steered[k] <= #(next[k] === 1'b1 ? on_delay[k] : off_delay[k]) next[k];
      latched = next;
    end
    last_ck = ck;
  end

  always @(steered) if (ready) retarget;

  initial if (REFRESH_STEP > 0.0) forever #(REFRESH_STEP) refresh;

endmodule
