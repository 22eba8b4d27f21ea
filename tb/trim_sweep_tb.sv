// Trim search of the model over a sweep of amplifier offsets, one start-up each

`timescale 1ps / 1ps

module trim_sweep_tb;

  localparam time PERIOD = 1_000_000;
  localparam int  READY_LIMIT = 80;

  real  vin = 3.3;
  real  vss = 0.0;
  real  vout;
  real  vref = 1.2;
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
    #(PERIOD / 2);
    forever #(PERIOD / 2) clk = ~clk;
  end

  function automatic int ideal_code(input real offset);
    int code;

    code = 0;
    for (int trial = 0; trial < 32; trial++) begin
      if (dut.eval_gain * (offset + (trial - 16) * dut.dac_step) <= dut.comp_vos) code = trial;
    end
    return code;
  endfunction

  // Offsets run evenly from sweep_from to sweep_to (V), by default 1.5 times the DAC's
  // reach on either side of mid-scale. A run may take only the offsets numbered
  // sweep_first to sweep_last, so that a sweep can be split between processes.
  initial begin
    int  count;
    int  first;
    int  last;
    real from;
    real to;
    real offset;
    real residual;
    int  cycle;

    #1;
    if (!$value$plusargs("sweep_count=%d", count)) count = 1200;
    if (!$value$plusargs("sweep_from=%g", from)) from = -24.0 * dut.dac_step;
    if (!$value$plusargs("sweep_to=%g", to)) to = 24.0 * dut.dac_step;
    if (count < 2) $fatal(1, "+sweep_count=%0d: at least two offsets are needed", count);
    if (!$value$plusargs("sweep_first=%d", first)) first = 0;
    if (!$value$plusargs("sweep_last=%d", last)) last = count - 1;
    if (first < 0 || last >= count || first > last)
      $fatal(1, "+sweep_first=%0d +sweep_last=%0d: outside 0 to %0d", first, last, count - 1);

    $display("parameters dac_step %g eval_gain %g comp_vos %g ratio %g follower_tau %g",
             dut.dac_step, dut.eval_gain, dut.comp_vos, dut.ratio, dut.follower_tau);

    for (int k = first; k <= last; k++) begin
      offset = from + (to - from) * k / (count - 1);

      vddl = 0.0;
      repeat (2) @(negedge clk);
      dut.vos = offset;
      vddl = 1.8;

      for (cycle = 0; cycle < READY_LIMIT && ready !== 1'b1; cycle++) @(posedge clk);
      if (ready !== 1'b1) begin
        $display("offset %0d %.6f no_ready", k, offset * 1e3);
      end else begin
        residual = offset + (int'(dut.trim) - 16) * dut.dac_step;
        $display("offset %0d %.6f code %0d ideal %0d residual %.6f", k, offset * 1e3, dut.trim,
                 ideal_code(offset), residual * 1e3);
      end
    end

    $display("offsets = %0d", last - first + 1);
    $finish;
  end

endmodule
