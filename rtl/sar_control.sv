// Start-up sequencer and 5-bit SAR offset trim for the error amplifier.
// After reset we wait for two consecutive high vin_ok samples, let the amplifier
// settle for 2 cycles, then resolve trim[4:0] MSB first at 2 cycles a bit: follower
// (az) from a falling edge, evaluate from the next rising edge, one comp_clk strobe
// on the rising edge after that, and the decision on the falling edge that follows.
// At done, cal and uvlo_en fall, ready rises, and both comp_clk and the logic's own clock
// stop, so nothing toggles in regulation until the next reset.

`timescale 1ps / 1ps

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       vin_ok,
    input  logic       comp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       az,
    output logic       uvlo_en,
    output logic       comp_clk,
    output logic       ready
);

  typedef enum logic [1:0] {
    WAIT    = 2'd0,
    SETTLE  = 2'd1,
    CONVERT = 2'd2,
    DONE    = 2'd3
  } state_t;

  state_t     state;
  logic [1:0] count;
  logic [2:0] bit_index;
  logic       phase;
  logic       trial;
  logic       trial_seen;
  logic       gate_enable;

  // logic clock, stopped at done
  logic logic_clk;

  clock_gate logic_gate (
      .clk      (clk),
      .enable   (state != DONE),
      .gated_clk(logic_clk)
  );

  // reset synchroniser, released on a falling edge
  logic reset_meta_n;
  logic reset_n;

  always_ff @(negedge logic_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end
  end

  // sequencer, on falling edges
  always_ff @(negedge logic_clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= WAIT;
      count       <= 2'd0;
      bit_index   <= 3'd4;
      phase       <= 1'b0;
      trial       <= 1'b0;
      trim        <= 5'b10000;
      cal         <= 1'b1;
      uvlo_en     <= 1'b1;
      ready       <= 1'b0;
      gate_enable <= 1'b1;
    end else begin
      case (state)
        WAIT: begin
          if (count == 2'd2) begin
            state       <= SETTLE;
            count       <= 2'd0;
            gate_enable <= 1'b0;
          end else if (vin_ok) begin
            count <= count + 2'd1;
          end else begin
            count <= 2'd0;
          end
        end

        SETTLE: begin
          if (count == 2'd1) begin
            state     <= CONVERT;
            bit_index <= 3'd4;
            phase     <= 1'b0;
            trial     <= 1'b1;
            trim      <= 5'b10000;
          end else begin
            count <= count + 2'd1;
          end
        end

        CONVERT: begin
          if (!phase) begin
            phase       <= 1'b1;
            trial       <= 1'b0;
            gate_enable <= 1'b1;
          end else begin
            phase       <= 1'b0;
            gate_enable <= 1'b0;
            if (comp) trim[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state   <= DONE;
              cal     <= 1'b0;
              uvlo_en <= 1'b0;
              ready   <= 1'b1;
            end else begin
              bit_index            <= bit_index - 3'd1;
              trim[bit_index-3'd1] <= 1'b1;
              trial                <= 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // follower phase, from the trial's falling edge to the next rising edge
  always_ff @(posedge logic_clk or negedge reset_n) begin
    if (!reset_n) trial_seen <= 1'b0;
    else trial_seen <= trial;
  end

  assign az = trial & ~trial_seen;

  // comparator strobe
  clock_gate strobe_gate (
      .clk      (clk),
      .enable   (gate_enable),
      .gated_clk(comp_clk)
  );

endmodule
