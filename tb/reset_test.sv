// Reset test of sar_control alone: counts output bits that are X or Z once reset has acted

`timescale 1ps / 1ps

module reset_test;

  localparam time PERIOD = 1_000_000;
  localparam time ASSERT = 100_000;
  localparam time SAMPLE = 10_000;
  localparam int  OUTPUTS = 10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       vin_ok = 1'b1;
  logic       comp = 1'b0;
  logic [4:0] trim;
  logic       cal;
  logic       az;
  logic       uvlo_en;
  logic       comp_clk;
  logic       ready;

  sar_control dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .vin_ok  (vin_ok),
      .comp    (comp),
      .trim    (trim),
      .cal     (cal),
      .az      (az),
      .uvlo_en (uvlo_en),
      .comp_clk(comp_clk),
      .ready   (ready)
  );

  // 1 MHz, low for the first half period as in the whole-circuit benches
  always #(PERIOD / 2) clk = ~clk;

  // comparator decisions alternate from strobe to strobe
  always @(posedge comp_clk) comp <= ~comp;

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  string              names[OUTPUTS] = '{
      "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]",
      "cal", "az", "uvlo_en", "comp_clk", "ready"
  };

  assign outputs = {trim, cal, az, uvlo_en, comp_clk, ready};

  // The power-on reset falls while the clock is still low, so the outputs must be known
  // before any clock edge. Sampling runs from 100 ns later through release, the search and
  // regulation.
  initial begin
    int count;

    #(ASSERT);
    rst_n = 1'b0;
    #(ASSERT);
    fork
      begin
        #(3 * PERIOD - 2 * ASSERT);
        rst_n = 1'b1;
      end
      repeat (40 * PERIOD / SAMPLE) begin
        foreach (outputs[k]) begin
          if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
        end
        #(SAMPLE);
      end
    join

    count = 0;
    foreach (unknown[k]) begin
      if (unknown[k]) begin
        count++;
        $display("unknown output %s", names[OUTPUTS-1-k]);
      end
    end

    if (ready !== 1'b1) $display("ready did not rise in 40 us");
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
