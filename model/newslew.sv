// Real-number model of Newslew around the real sar_control logic. The analog part is a set of
// node equations stepped at a fixed time step: VOUT and the pass gate coupled by the Miller
// capacitor, the error amplifier as a delayed transconductance limited by its tail current and
// the dynamic biaser's boost, and the calibration path as a follower and an integrating
// evaluate phase read by ideal comparators. Parameters are plusargs in SI units
// (model/README.md), and the load is the real variable iload, which a testbench may write.

`timescale 1ps / 1ps

module newslew (
    input  real  vin,
    input  real  vss,
    output real  vout,
    input  real  vref,
    input  real  vddl,
    input  logic clk,
    output logic ready
);

  // parameters
  real vref_level;
  real ratio;
  real cout;
  real cmiller;
  real cgate;
  real gm;
  real rout;
  real i_rest;
  real boost_max;
  real boost_max_falling;
  real boost_sink;
  real amp_delay;
  real boost_trip;
  real pass_k;
  real pass_vt;
  real pass_vs;
  real gm_per_a;
  real vos;
  real dac_step;
  real comp_vos;
  real eval_gain;
  real follower_tau;
  real uvlo_trip;
  real ss_tau;
  real iload;
  real rdiv;
  real ss_vgs;
  real por_trip;
  real por_delay;
  real tstep;

  // the evaluate window is one period of the 1 MHz clock
  localparam real EVALUATE_TIME = 1e-6;

  function automatic real setting(input string name, input real fallback);
    string text;
    string rest;
    real   value;

    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%g%s", value, rest) != 1)
      $fatal(1, "+%s=%s is not a plain number (SI units, e.g. 2.2e-12)", name, text);
    return value;
  endfunction

  // analog state
  real gate;
  real cal_out;
  real soft_start;
  real vin_before;
  real reference;
  real residual;
  real inp;
  real inn;
  real vd;
  real ipass;
  real gm_pass;
  real gds_pass;
  real boost;
  real i_tail;
  real i_drive;
  real i_amp;
  real delay_line[];
  int  delay_head;

  // logic
  logic       rst_n;
  logic       vin_ok;
  logic       comp;
  logic [4:0] trim;
  logic       cal;
  logic       az;
  logic       uvlo_en;
  logic       comp_clk;

  sar_control control (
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

  // Both comparators strobe on comp_clk and hold their decision in the SR latch
  always @(posedge comp_clk) begin
    comp   <= (cal_out - reference) > comp_vos;
    vin_ok <= uvlo_en && (vin > uvlo_trip);
  end

  // Pass device from weak to strong inversion: Ipass = pass_k pass_vs^2 (F(forward) - F(reverse)),
  // F(x) = ln^2(1 + e^x), forward = (Vsg - pass_vt) / pass_vs and reverse = forward - Vsd / pass_vs.
  // At large overdrive this is the square law with its triode region. Near the light load it
  // bends into the exponential that the array follows there, which a square law through the
  // two loads overstates by up to 40% in between.
  function automatic real softplus(input real x);
    return (x > 40.0) ? x : $ln(1.0 + $exp(x));
  endfunction

  function automatic real logistic(input real x);
    return (x > 40.0) ? 1.0 : $exp(x) / (1.0 + $exp(x));
  endfunction

  task automatic pass_device(input real vsg, input real vsd);
    real forward;
    real reverse;
    real scale;

    if (vsd <= 0.0) begin
      ipass    = 0.0;
      gm_pass  = 0.0;
      gds_pass = 0.0;
    end else begin
      forward  = (vsg - pass_vt) / pass_vs;
      reverse  = (vsg - pass_vt - vsd) / pass_vs;
      scale    = pass_k * pass_vs;
      ipass    = scale * pass_vs * (softplus(forward) ** 2 - softplus(reverse) ** 2);
      gm_pass  = 2.0 * scale * (softplus(forward) * logistic(forward) - softplus(reverse) * logistic(reverse));
      gds_pass = 2.0 * scale * softplus(reverse) * logistic(reverse);
    end
  endtask

  // dynamic biaser: off below the trip, full boost at twice the trip, limited on the falling side
  function automatic real biaser(input real difference);
    real excess;
    real full;

    full   = (difference > 0.0) ? boost_max_falling : boost_max;
    excess = ((difference < 0.0 ? -difference : difference) - boost_trip) / boost_trip;
    if (excess <= 0.0) return 0.0;
    if (excess >= 1.0) return full;
    return full * excess;
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // one time step of the analog part
  task automatic advance(input real step);
    bit  calibrating;
    real adaptive;
    real i_gate;
    real i_out;
    real a11, a12, a21, a22;
    real determinant;
    real gate_change;
    real vout_change;
    int  code;

    reference = (vref != 0.0) ? vref : vref_level;
    code      = $isunknown(trim) ? 16 : int'(trim);
    residual  = vos + (code - 16) * dac_step;
    calibrating = (cal !== 1'b0);

    // soft-start node: held at VIN while calibrating, then discharged through its resistor
    if (calibrating) soft_start = vin;
    else soft_start = soft_start * $exp(-step / ss_tau);

    // amplifier inputs: the follower on the soft-start node holds FB up until it lets go
    if (calibrating) begin
      inp = reference;
      inn = (az === 1'b1) ? cal_out : reference;
    end else begin
      inp = (vout / ratio > soft_start - ss_vgs) ? vout / ratio : soft_start - ss_vgs;
      inn = reference;
    end
    vd = inp - inn + residual;

    // pass device and the adaptive bias from its sense copy
    pass_device(vin - gate, vin - vout);
    adaptive = 1.0 + gm_per_a * ipass / gm;

    // amplifier: tanh of a tail-current-limited pair, slope gm at rest
    boost   = biaser(vd);
    i_tail  = i_rest * adaptive + boost;
    i_drive = i_tail * $tanh(vd * gm / i_rest);

    // Only boost_sink of the boost reaches the gate as sink current, and the gate current
    // follows the input amp_delay late, as the transistors' does after an input step.
    if (i_drive < -(i_rest * adaptive + boost_sink)) i_drive = -(i_rest * adaptive + boost_sink);
    if (delay_line.size() == 0) delay_line = new[1 + int'(amp_delay / step)];
    delay_line[delay_head] = i_drive;
    delay_head = (delay_head + 1) % delay_line.size();
    i_amp = delay_line[delay_head];

    if (calibrating) begin
      // follower and evaluate on the replica leg; the gate is held at VIN
      if (az === 1'b1)
        cal_out = reference + residual + (cal_out - reference - residual) * $exp(-step / follower_tau);
      else cal_out = cal_out + (eval_gain - 1.0) * residual * step / EVALUATE_TIME;
      cal_out = clip(cal_out, 0.0, vin);

      gate_change = vin - gate;
      i_out       = ipass - iload - vout / rdiv;
      vout_change = (i_out + cmiller * gate_change / step)
                  / ((cout + cmiller) / step + gds_pass + 1.0 / rdiv);
    end else begin
      // Gate and VOUT are solved together with the pass device linearised at the start of
      // the step (backward Euler), because in dropout the output node's time constant is
      // shorter than the step.
      cal_out = 0.0;
      i_gate  = i_amp - (gate - vin / 2.0) / rout + cgate * (vin - vin_before) / step;
      i_out   = ipass - iload - vout / rdiv;

      a11 = (cgate + cmiller) / step + 1.0 / rout;
      a12 = -cmiller / step;
      a21 = -cmiller / step + gm_pass;
      a22 = (cout + cmiller) / step + gds_pass + 1.0 / rdiv;
      determinant = a11 * a22 - a12 * a21;

      gate_change = (i_gate * a22 - a12 * i_out) / determinant;
      vout_change = (a11 * i_out - a21 * i_gate) / determinant;
    end

    gate       = clip(gate + gate_change, 0.0, vin);
    vout       = clip(vout + vout_change, 0.0, vin);
    vin_before = vin;
  endtask

  // power-on reset on VDDL: asserted below the trip, released por_delay after VDDL passes it
  real por_above;

  task automatic power_on_reset(input real now);
    if (vddl < por_trip) begin
      rst_n     = 1'b0;
      por_above = -1.0;
    end else if (por_above < 0.0) begin
      por_above = now;
    end else if (now - por_above >= por_delay) begin
      rst_n = 1'b1;
    end
  endtask

  initial begin
    vref_level   = setting("vref", 1.2);
    ratio        = setting("ratio", 1.5);
    cout         = setting("cout", 100e-12);
    cmiller      = setting("cmiller", 2.64e-12);
    cgate        = setting("cgate", 5e-12);
    gm           = setting("gm", 10e-6);
    rout         = setting("rout", 100e6);
    i_rest       = setting("i_rest", 1e-6);
    boost_max    = setting("boost_max", 50e-6);
    boost_trip   = setting("boost_trip", 40e-3);
    amp_delay    = setting("amp_delay", 0.0);

    // without the characterised limits the whole boost reaches the gate in both directions
    boost_max_falling = setting("boost_max_falling", boost_max);
    boost_sink        = setting("boost_sink", boost_max);

    pass_k       = setting("pass_k", 0.06);
    pass_vt      = setting("pass_vt", 1.05);
    pass_vs      = setting("pass_vs", 0.07);
    gm_per_a     = setting("gm_per_a", 0.015);
    vos          = setting("vos", 0.0);
    dac_step     = setting("dac_step", 1.6e-3);
    comp_vos     = setting("comp_vos", 0.0);
    eval_gain    = setting("eval_gain", 10.0);
    follower_tau = setting("follower_tau", 55e-9);
    uvlo_trip    = setting("uvlo_trip", 2.2);
    ss_tau       = setting("ss_tau", 5e-6);
    iload        = setting("iload", 1e-3);
    rdiv         = setting("rdiv", 90e3);
    ss_vgs       = setting("ss_vgs", 0.8);
    por_trip     = setting("por_trip", 1.4);
    por_delay    = setting("por_delay", 2.5e-6);
    tstep        = setting("tstep", 1e-9);

    vout       = 0.0;
    gate       = vin;
    cal_out    = 0.0;
    soft_start = vin;
    vin_before = vin;
    i_amp      = 0.0;
    delay_head = 0;
    comp       = 1'b0;
    vin_ok     = 1'b0;
    rst_n      = 1'b0;
    por_above  = -1.0;

    forever begin
      #(tstep * 1e12);
      power_on_reset($realtime * 1e-12);
      advance(tstep);
    end
  end

endmodule
