// Load step of the real-number model, 0.5 to 20 to 0.5 mA with 500 ns edges, as benches/loadstep.sp

`timescale 1ps / 1ps

module model_loadstep;

  localparam time PERIOD = 1_000_000;
  localparam time HALF = PERIOD / 2;
  localparam real LIGHT = 0.5e-3;
  localparam real HEAVY = 20e-3;

  // The step waits this long after ready for soft start to end, and gives up on a start-up
  // that has not reached ready by the limit.
  localparam time SETTLE = 60_000_000;
  localparam time READY_LIMIT = 200_000_000;

  // VOUT may move this much over the last 2 us before the step (V)
  localparam real DRIFT_LIMIT = 0.2e-3;

  // one sample a nanosecond, half a step after the model's own updates
  localparam time SAMPLE = 1000;
  localparam time RECORD = 20_000_000;

  real  vin = 0.0;
  real  vss = 0.0;
  real  vout;
  real  vref = 0.0;
  real  vddl = 0.0;
  logic clk = 1'b0;
  logic ready;

  newslew dut (
      .vin  (vin),
      .vss  (vss),
      .vout (vout),
      .vref (vref),
      .vddl (vddl),
      .clk  (clk),
      .ready(ready)
  );

  initial begin
    #(HALF);
    forever #(HALF) clk = ~clk;
  end

  function automatic real setting(input string name);
    string text;
    string rest;
    real   value;

    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "+%s is not given", name);
    if ($sscanf(text, "%g%s", value, rest) != 1) $fatal(1, "+%s=%s is not a plain number", name, text);
    return value;
  endfunction

  // load of benches/loadstep.sp, t from the start of the record
  function automatic real load_at(input real t);
    if (t < 5e-6) return LIGHT;
    if (t < 5.5e-6) return LIGHT + (HEAVY - LIGHT) * (t - 5e-6) / 0.5e-6;
    if (t < 12e-6) return HEAVY;
    if (t < 12.5e-6) return HEAVY + (LIGHT - HEAVY) * (t - 12e-6) / 0.5e-6;
    return LIGHT;
  endfunction

  string path;
  int    file;
  time   start;
  real   previous;

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "+out is not given");
    vin  = setting("supply");
    vddl = setting("logic");
    vref = setting("vref");
    dut.iload = LIGHT;

    fork
      wait (ready === 1'b1);
      #(READY_LIMIT) $fatal(1, "ready did not rise within %0.1f us", READY_LIMIT / 1.0e6);
    join_any
    disable fork;
    $display("ready = %.3f", $realtime / 1.0e6);

    // regulating at the light load, settled
    #(SETTLE - 2_000_000 + SAMPLE / 2);
    previous = vout;
    #(2_000_000);
    if (vout - previous > DRIFT_LIMIT || previous - vout > DRIFT_LIMIT)
      $fatal(1, "VOUT moved %.3f mV over the 2 us before the step", (vout - previous) * 1e3);

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    start = $time;
    while ($time - start <= RECORD) begin
      dut.iload = load_at(($time - start) * 1e-12);
      $fwrite(file, "%.9e %.9e\n", ($time - start) * 1e-12, vout);
      #(SAMPLE);
    end
    $fclose(file);
    $display("recorded = 1");
    $finish;
  end

endmodule
