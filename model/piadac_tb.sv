`timescale 1ps/1fs

module piadac_tb;

  // the transistor spectrum bench's record, 8 periods to settle and 128 to measure
  localparam int PERIODS = 136;
  localparam int POINTS = 64;
  localparam real LAUNCH = 150.0;
  localparam int STEP_PERIODS = 4;

  logic clk = 1'b0;
  logic [5:0] d;
  real outp, outn;

  piadac_model #(.REFRESH_STEP(0.0)) dut (.clk(clk), .d(d), .outp(outp), .outn(outn));

  string mode, path;
  int file, tone_bin, first, second;
  real fs, period, hold, shift;

  // the transistor bench's expression and constant, so that both round every code alike
  function automatic logic [5:0] tone_code(input int n);
    return $rtoi($floor(31.5 + 31.5 * $sin(2 * 3.14159265358979 * tone_bin * n / 128.0) + 0.5));
  endfunction

  task automatic wait_until(input real time_ps);
    if (time_ps > $realtime) #(time_ps - $realtime);
  endtask

  // the model's ports, refreshed to this instant
  task automatic record(input real stamp);
    dut.refresh;
    $fdisplay(file, "%.17g %.17g %.17g", stamp, dut.outp, dut.outn);
  endtask

  // CLK high for the first half of each of count periods
  task automatic drive_clock(input int count, input real length);
    for (int n = 0; n < count; n++) begin
      wait_until(n * length);
      clk = 1'b1;
      wait_until((n + 0.5) * length);
      clk = 1'b0;
    end
  endtask

  task automatic run_tone;
    d = tone_code(-1);
    fork
      drive_clock(PERIODS, period);
      for (int n = 0; n < PERIODS; n++) begin
        wait_until(n * period + LAUNCH);
        d = tone_code(n);
      end
      for (int j = 0; j <= PERIODS * POINTS; j++) begin
        wait_until(j * period / POINTS);
        record(j * (period * 1e-12) / POINTS);
      end
    join
  endtask

  // code n launched a quarter hold after the rising edge, captured t_ins after the falling edge
  // and read an eighth of a hold after the next rising edge
  task automatic run_static;
    real slowest, slowest_tau;
    slowest = 0.0;
    for (int k = 1; k <= 10; k++) begin
      if (dut.on_delay[k] > slowest) slowest = dut.on_delay[k];
      if (dut.off_delay[k] > slowest) slowest = dut.off_delay[k];
    end
    slowest_tau = dut.tau_p > dut.tau_n ? dut.tau_p : dut.tau_n;
    hold = 2.0 * (dut.t_ins + slowest + 40.0 * slowest_tau);

    d = 6'd0;
    fork
      drive_clock(65, hold);
      for (int n = 0; n < 64; n++) begin
        wait_until(n * hold + hold / 4);
        d = n;
        wait_until((n + 1.125) * hold);
        record(n);
      end
    join
  endtask

  // one code change at a given shift from the second capture instant (CLK falling plus t_ins),
  // four 1 GS/s periods recorded every picosecond
  task automatic run_step(input logic [5:0] first, input logic [5:0] second, input real shift);
    period = 1000.0;
    d = first;
    fork
      drive_clock(STEP_PERIODS, period);
      begin
        wait_until(1.5 * period + dut.t_ins + shift);
        d = second;
      end
      for (int j = 0; j <= STEP_PERIODS * period; j++) begin
        wait_until(j);
        record(j * 1e-12);
      end
    join
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "piadac_tb: no +mode=tone, +mode=static or +mode=step");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "piadac_tb: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "piadac_tb: cannot write '%s'", path);
    wait (dut.ready);

    if (mode == "tone") begin
      if (!$value$plusargs("fs=%f", fs) || !(fs > 0.0)) $fatal(1, "piadac_tb: tone needs +fs=HZ above 0");
      if (!$value$plusargs("bin=%d", tone_bin) || tone_bin < 1 || tone_bin > 64)
        $fatal(1, "piadac_tb: tone needs +bin=N from 1 to 64");
      period = 1e12 / fs;
      run_tone;
    end else if (mode == "static") begin
      run_static;
    end else if (mode == "step") begin
      if (!$value$plusargs("from=%d", first) || !$value$plusargs("to=%d", second)
          || first < 0 || first > 63 || second < 0 || second > 63)
        $fatal(1, "piadac_tb: step needs +from=CODE and +to=CODE from 0 to 63");
      if (!$value$plusargs("shift=%f", shift) || !(shift > -1000.0 && shift < 1000.0))
        $fatal(1, "piadac_tb: step needs +shift=PS, within a period of the capture");
      run_step(first, second, shift);
    end else begin
      $fatal(1, "piadac_tb: unknown mode '%s'", mode);
    end

    $fdisplay(file, "end");
    $fclose(file);
    $finish;
  end

endmodule
