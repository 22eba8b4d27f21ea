// Self-checking testbench of sar_control inside the real-number model

`timescale 1ps / 1ps

module newslew_tb;

  localparam time PERIOD = 1_000_000;
  localparam time HALF = PERIOD / 2;
  localparam int  READY_LIMIT = 80;
  localparam real VIN_HIGH = 3.3;
  localparam real VDDL_HIGH = 1.8;

  real  vin = 0.0;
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

  // 1 MHz, low for the first half period as in the whole-circuit benches
  initial begin
    #(HALF);
    forever #(HALF) clk = ~clk;
  end

  // results
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (ok) begin
      $display("PASS %s: %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic string us(input time value);
    return $sformatf("%.3f us", value / 1.0e6);
  endfunction

  // Ideal SAR result: the highest code whose offset, grown by the evaluate gain, does not
  // trip the comparator. Offsets beyond the reach end at 0 or 31.
  function automatic int ideal_code(input real offset, input real comparator_offset);
    int code;

    code = 0;
    for (int trial = 0; trial < 32; trial++) begin
      if (dut.eval_gain * (offset + (trial - 16) * dut.dac_step) <= comparator_offset)
        code = trial;
    end
    return code;
  endfunction

  // Record of one start-up, cleared whenever the power-on reset asserts

  time        release_at;
  time        settle_at;
  time        search_at;
  time        ready_at;
  time        cal_fall_at;
  time        uvlo_fall_at;
  int         consecutive;
  bit         isolated_high;
  time        az_rise[$];
  time        az_fall[$];
  time        strobes[$];
  logic [4:0] trials[$];
  logic       decisions[$];
  int         search_strobes;
  bit         regulating;
  int         comp_clk_edges;
  int         logic_clk_edges;
  int         output_changes;

  task automatic clear_record();
    release_at = 0;
    settle_at = 0;
    search_at = 0;
    ready_at = 0;
    cal_fall_at = 0;
    uvlo_fall_at = 0;
    consecutive = 0;
    isolated_high = 1'b0;
    az_rise.delete();
    az_fall.delete();
    strobes.delete();
    trials.delete();
    decisions.delete();
    search_strobes = 0;
    regulating = 1'b0;
    comp_clk_edges = 0;
    logic_clk_edges = 0;
    output_changes = 0;
  endtask

  initial clear_record();

  always @(negedge dut.rst_n) clear_record();

  always @(posedge dut.control.reset_n) release_at = $time;

  // The sequencer sees vin_ok on the falling edges after its reset is released. Two
  // consecutive highs start the settle one cycle later and the search three cycles later.
  always @(negedge clk) begin
    if (dut.control.reset_n === 1'b1 && search_at == 0) begin
      if (dut.vin_ok === 1'b1) begin
        consecutive++;
        if (consecutive == 2) begin
          settle_at = $time + PERIOD;
          search_at = $time + 3 * PERIOD;
        end
      end else begin
        if (consecutive == 1) isolated_high = 1'b1;
        consecutive = 0;
      end
    end
  end

  // follower phases once reset is released, which leaves out the reset's own edge
  always @(posedge dut.az) begin
    if (release_at != 0) begin
      az_rise.push_back($time);
      #1 trials.push_back(dut.trim);
    end
  end

  always @(negedge dut.az) if (release_at != 0) az_fall.push_back($time);

  always @(posedge dut.comp_clk) begin
    strobes.push_back($time);
    if (search_at != 0 && $time > search_at) search_strobes++;
  end

  // the sequencer takes the decision on the falling edge after the strobe
  always @(negedge dut.comp_clk) begin
    if (search_at != 0 && $time > search_at) decisions.push_back(dut.comp);
  end

  always @(posedge ready) begin
    ready_at = $time;
    #1 regulating = 1'b1;
  end

  always @(negedge dut.cal) cal_fall_at = $time;

  always @(negedge dut.uvlo_en) uvlo_fall_at = $time;

  always @(dut.comp_clk) if (regulating) comp_clk_edges++;

  always @(dut.control.logic_clk) if (regulating) logic_clk_edges++;

  always @(dut.trim or dut.cal or dut.az or dut.uvlo_en or ready) if (regulating) output_changes++;

  // Stimulus

  // VDDL first, VIN from 0 to 3.3 V in 10 us, then wait for ready
  task automatic power_up(input real offset, input real comparator_offset, output bit done);
    vddl = 0.0;
    vin  = 0.0;
    repeat (5) @(negedge clk);

    dut.vos      = offset;
    dut.comp_vos = comparator_offset;
    vddl         = VDDL_HIGH;

    fork
      for (int k = 1; k <= 100; k++) begin
        #(PERIOD / 10);
        vin = VIN_HIGH * k / 100.0;
      end
    join_none

    wait_ready(done);
  endtask

  task automatic wait_ready(output bit done);
    for (int cycle = 0; cycle < READY_LIMIT && ready !== 1'b1; cycle++) @(posedge clk);
    done = (ready === 1'b1);
  endtask

  // Checks of one start-up from the record

  task automatic check_sequence(input string run);
    int   waiting;
    int   in_settle;
    int   in_search;
    bit   ok;
    logic [4:0] expected;
    string detail;
    string first;

    first = "none";
    if (az_rise.size() > 0) first = us(az_rise[0]);
    check(search_at != 0 && az_rise.size() > 0 && az_rise[0] == search_at, {run, " debounce"},
          $sformatf("second consecutive high vin_ok at %s, first trial at %s (expected %s)",
                    us(search_at - 3 * PERIOD), first, us(search_at)));

    waiting = 0;
    in_settle = 0;
    in_search = 0;
    foreach (strobes[k]) begin
      if (strobes[k] > release_at && strobes[k] < settle_at) waiting++;
      else if (strobes[k] >= settle_at && strobes[k] < search_at + 3 * PERIOD / 2) in_settle++;
      else if (strobes[k] >= search_at) in_search++;
    end
    check(release_at != 0 && waiting == (settle_at - release_at) / PERIOD, {run, " waiting strobes"},
          $sformatf("%0d strobes from release to settle, one a cycle expected", waiting));
    check(settle_at != 0 && search_at - settle_at == 2 * PERIOD && in_settle == 0 &&
          trials.size() > 0 && trials[0] == 5'b10000, {run, " settle"},
          $sformatf("%s from settle to the first trial, %0d strobes in it, first trial %05b",
                    us(search_at - settle_at), in_settle, (trials.size() > 0) ? trials[0] : 5'bx));

    ok = (az_rise.size() == 5 && az_fall.size() == 5);
    for (int k = 0; ok && k < 5; k++) begin
      ok = (az_rise[k] == search_at + 2 * k * PERIOD) && (az_fall[k] - az_rise[k] == HALF);
    end
    check(ok, {run, " five bits"},
          $sformatf("%0d follower phases of 0.5 us, 2 us apart from %s", az_rise.size(),
                    us(search_at)));

    ok = (in_search == 5 && strobes.size() >= 5);
    for (int k = 0; ok && k < 5; k++) begin
      ok = (strobes[strobes.size() - 5 + k] == search_at + 2 * k * PERIOD + 3 * HALF);
    end
    check(ok, {run, " strobe timing"},
          $sformatf("%0d strobes in the search, each 1 us after its follower phase", in_search));

    ok = (trials.size() == 5 && decisions.size() == 5);
    expected = 5'b10000;
    for (int k = 0; ok && k < 5; k++) begin
      ok = (trials[k] == expected);
      if (decisions[k]) expected[4-k] = 1'b0;
      if (k < 4) expected[3-k] = 1'b1;
    end
    detail = "";
    foreach (trials[k]) detail = {detail, $sformatf(" %05b", trials[k])};
    check(ok && dut.trim == expected, {run, " trial codes"},
          $sformatf("trials%s, final %05b from the decisions", detail, dut.trim));

    check(strobes.size() > 0 && ready_at == strobes[strobes.size() - 1] + HALF &&
          cal_fall_at == ready_at && uvlo_fall_at == ready_at, {run, " ready"},
          $sformatf("ready at %s, cal falls at %s, uvlo_en at %s", us(ready_at), us(cal_fall_at),
                    us(uvlo_fall_at)));
  endtask

  task automatic check_code(input string run, input real offset, input real comparator_offset);
    int ideal;

    ideal = ideal_code(offset, comparator_offset);
    check(dut.trim == ideal, {run, " code"},
          $sformatf("offset %.2f mV, comparator %.1f mV: code %0d, ideal %0d", offset * 1e3,
                    comparator_offset * 1e3, dut.trim, ideal));
  endtask

  task automatic check_regulation(input string run);
    real expected;

    expected = dut.ratio * (vref - (dut.vos + (int'(dut.trim) - 16) * dut.dac_step));
    check((vout - expected) < 3e-3 && (expected - vout) < 3e-3, {run, " regulation"},
          $sformatf("VOUT %.4f V, %.4f V expected from the code", vout, expected));
  endtask

  task automatic check_stopped(input string run, input logic [4:0] code);
    check(comp_clk_edges == 0 && logic_clk_edges == 0 && output_changes == 0 &&
          ready === 1'b1 && dut.trim == code, {run, " clocks stopped"},
          $sformatf("after ready: %0d comp_clk edges, %0d logic clock edges, %0d output changes",
                    comp_clk_edges, logic_clk_edges, output_changes));
  endtask

  // one start-up with its checks
  task automatic startup(input string run, input real offset, input real comparator_offset);
    bit done;

    $display("run %s: offset %.2f mV, comparator offset %.1f mV", run, offset * 1e3,
             comparator_offset * 1e3);
    power_up(offset, comparator_offset, done);
    check(done, {run, " start-up"}, $sformatf("ready within %0d cycles", READY_LIMIT));
    if (!done) return;

    #(30 * PERIOD);
    check_sequence(run);
    check_code(run, offset, comparator_offset);
    check_stopped(run, dut.trim);
    check_regulation(run);
  endtask

  initial begin
    real  step;
    bit   done;
    logic [4:0] code;

    #1;
    step = dut.dac_step;

    // offsets of both signs, clear of the comparator's decision points
    startup("positive", 4.3 * step, 0.0);
    startup("negative", -6.6 * step, 0.0);
    startup("comparator", 4.3 * step, 0.8 * step * dut.eval_gain);

    // ends of the DAC's reach: just inside, then beyond
    startup("low_end", 15.6 * step, 0.0);
    startup("high_end", -15.4 * step, 0.0);
    startup("below_reach", 20.0 * step, 0.0);
    startup("above_reach", -20.0 * step, 0.0);

    // A VIN dip under the UVLO trip and a forced low vin_ok after ready change nothing
    $display("run dip: offset %.2f mV after ready", 2.3 * step * 1e3);
    power_up(2.3 * step, 0.0, done);
    check(done, "dip start-up", $sformatf("ready within %0d cycles", READY_LIMIT));
    if (done) begin
      code = dut.trim;
      #(5 * PERIOD);
      vin = 2.0;
      force dut.vin_ok = 1'b0;
      #(10 * PERIOD);
      vin = VIN_HIGH;
      #(5 * PERIOD);
      release dut.vin_ok;
      check(ready === 1'b1 && dut.cal === 1'b0 && dut.uvlo_en === 1'b0 && dut.trim == code,
            "dip vin_ok after ready", $sformatf(
            "ready %b, cal %b, uvlo_en %b, code %0d (was %0d) after 10 us at 2.0 V with vin_ok low",
            ready, dut.cal, dut.uvlo_en, dut.trim, code));
      check_stopped("dip", code);
    end

    // An isolated high vin_ok must not start the settle
    $display("run glitch: vin_ok high, low, then high");
    vddl = 0.0;
    vin  = 0.0;
    repeat (5) @(negedge clk);
    dut.vos = -2.6 * step;
    dut.comp_vos = 0.0;
    vddl = VDDL_HIGH;
    @(posedge dut.control.reset_n);
    @(negedge clk) vin = 2.5;
    @(negedge clk) vin = 2.0;
    @(negedge clk) vin = VIN_HIGH;
    wait_ready(done);
    check(done, "glitch start-up", $sformatf("ready within %0d cycles", READY_LIMIT));
    if (done) begin
      #(30 * PERIOD);
      check(isolated_high, "glitch isolated high", "vin_ok was high at one edge and low at the next");
      check_sequence("glitch");
      check_code("glitch", -2.6 * step, 0.0);
    end

    // Power-on reset after the second strobe of the search, then a whole new start-up
    $display("run restart: power-on reset in the search");
    vddl = 0.0;
    vin  = 0.0;
    repeat (5) @(negedge clk);
    dut.vos = 9.4 * step;
    dut.comp_vos = 0.0;
    vddl = VDDL_HIGH;
    vin  = VIN_HIGH;
    wait (search_strobes == 2);
    #(HALF / 2);
    code = dut.trim;
    vddl = 0.0;
    #(10_000);
    check(dut.trim == 5'b10000 && dut.cal === 1'b1 && dut.az === 1'b0 && dut.uvlo_en === 1'b1 &&
          ready === 1'b0, "restart reset", $sformatf(
          "code %05b before the reset, then %05b, cal %b, az %b, uvlo_en %b, ready %b",
          code, dut.trim, dut.cal, dut.az, dut.uvlo_en, ready));
    #(3 * PERIOD);
    vddl = VDDL_HIGH;
    wait_ready(done);
    check(done, "restart start-up", $sformatf("ready within %0d cycles", READY_LIMIT));
    if (done) begin
      #(30 * PERIOD);
      check_sequence("restart");
      check_code("restart", 9.4 * step, 0.0);
      check_stopped("restart", dut.trim);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
