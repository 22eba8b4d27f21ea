// Clock gate: the enable is latched while clk is low and ANDed with clk, as in
// sky130_fd_sc_hd__dlclkp. The flow defines OPENROAD_CLKGATE, and its platform file then
// maps OPENROAD_CLKGATE onto that cell; simulators take the latch and gate below.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef OPENROAD_CLKGATE
  OPENROAD_CLKGATE icg (
      .CK (clk),
      .E  (enable),
      .GCK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
