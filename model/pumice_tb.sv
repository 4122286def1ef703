// Self-checking testbench of the pumice model.
`timescale 1ns/1ps

module pumice_tb;

  localparam real VCM_V = 1.15;
  localparam real SLOPE_MV = 22.0;       // the model's defaults, for the expected trip points
  localparam real WIDTH_UNITS = 12.0;
  localparam real THR_STEP_MV = 20.0;
  localparam real SAMPLE_NS = 0.05;      // before an edge
  localparam real READ_NS = 3.95;        // after an edge, later than the longest delay
  localparam real RAMP_START_MV = -3.0;
  localparam real RAMP_STEP_MV = 0.005;
  localparam int RAMP_STEPS = 1200;
  localparam real TRIP_TOLERANCE_MV = 0.02;
  localparam int NOISE_DECISIONS = 200;
  localparam int NOISE_SEED = 1;

  logic vdd = 1'b1, vss = 1'b0, clk = 1'b0, ibias = 1'b1;
  logic thr1 = 1'b0, thr0 = 1'b0, cal = 1'b0;
  logic [3:0] trim = 4'd7;
  real sns_p = VCM_V, sns_n = VCM_V, vref = 1.2;
  wire out, noisy_out, same_seed_out, other_seed_out;

  pumice #(.NOISE_MV(0.0)) dut (
    .VDD(vdd), .VSS(vss), .CLK(clk), .SNS_P(sns_p), .SNS_N(sns_n), .VREF(vref), .IBIAS(ibias),
    .THR1(thr1), .THR0(thr0), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .CAL(cal), .OUT(out)
  );

  // NOISY PARTS
  // These share the pins of dut but keep their own supplies, so the x checks on dut leave them alone.
  pumice #(.SEED(NOISE_SEED)) noisy (
    .VDD(1'b1), .VSS(1'b0), .CLK(clk), .SNS_P(sns_p), .SNS_N(sns_n), .VREF(vref), .IBIAS(1'b1),
    .THR1(thr1), .THR0(thr0), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .CAL(cal), .OUT(noisy_out)
  );
  pumice #(.SEED(NOISE_SEED)) same_seed (
    .VDD(1'b1), .VSS(1'b0), .CLK(clk), .SNS_P(sns_p), .SNS_N(sns_n), .VREF(vref), .IBIAS(1'b1),
    .THR1(thr1), .THR0(thr0), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .CAL(cal), .OUT(same_seed_out)
  );
  pumice #(.SEED(NOISE_SEED + 1)) other_seed (
    .VDD(1'b1), .VSS(1'b0), .CLK(clk), .SNS_P(sns_p), .SNS_N(sns_n), .VREF(vref), .IBIAS(1'b1),
    .THR1(thr1), .THR0(thr0), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .CAL(cal), .OUT(other_seed_out)
  );

  int checks = 0;
  int failures = 0;
  int samples = 0;
  bit landed = 0;
  bit watching = 1;
  real edge_ns = 0.0;
  real change_ns = 0.0;
  logic decided;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // X WATCH
  task automatic watch(input string when);
    if (landed && watching) begin
      samples++;
      if ($isunknown(out)) begin
        failures++;
        $display("FAIL OUT is %b %s at %.3f ns", out, when, $realtime);
      end
    end
  endtask

  always @(out) begin
    change_ns = $realtime;
    if (!$isunknown(out))
      landed = 1;
    watch("after a change");
  end

  // PINS AND CLOCK
  function automatic real law_mv(input int code, input bit cal_on);
    return SLOPE_MV * $ln((WIDTH_UNITS + code) / (WIDTH_UNITS + 15 - code + cal_on));
  endfunction

  task automatic apply(input real sense_mv);
    sns_p = VCM_V + 0.5e-3 * sense_mv;
    sns_n = VCM_V - 0.5e-3 * sense_mv;
  endtask

  task automatic swapped(input real sense_mv);
    apply(-sense_mv);
  endtask

  // One clock period: the input is set before the edge, and OUT is read once the decision has landed.
  task automatic cycle;
    #(2.0 - SAMPLE_NS) watch("before an edge");
    #(SAMPLE_NS) clk = 1'b1;
    edge_ns = $realtime;
    #2.0 clk = 1'b0;
    #(READ_NS - 2.0) decided = out;
    #(4.0 - READ_NS);
  endtask

  task automatic decide(input real sense_mv);
    apply(sense_mv);
    cycle();
  endtask

  // delay of a decision that flips OUT
  task automatic delay_ns(input real overdrive_mv, input real trip_mv, output real delay);
    decide(trip_mv - 20.0 * (overdrive_mv > 0 ? 1.0 : -1.0));
    decide(trip_mv + overdrive_mv);
    delay = change_ns - edge_ns;
    if (change_ns <= edge_ns)
      delay = -1.0;
  endtask

  task automatic check_delays(input real sign, input real trip_mv, input string direction);
    real fast, middle, slow;
    delay_ns(20.0 * sign, trip_mv, fast);
    delay_ns(2.0 * sign, trip_mv, middle);
    delay_ns(0.2 * sign, trip_mv, slow);
    check(fast > 0.0 && fast < middle && middle < slow,
          $sformatf("%s delays at 20, 2 and 0.2 mV are %.3f, %.3f and %.3f ns", direction, fast, middle, slow));
  endtask

  initial begin : run
    real trip, expected, threshold;
    int highs;
    bit found;
    logic [NOISE_DECISIONS - 1:0] noisy_decisions, same_seed_decisions, other_seed_decisions;

    // BEFORE THE FIRST EDGE
    #1.0 check(out === 1'bx, "OUT is not x before the first edge");

    // TRIP POINTS, CODES 7 AND 8
    for (int code = 7; code <= 8; code++) begin
      trim = code;
      found = 0;
      for (int step = 0; step <= RAMP_STEPS && !found; step++) begin
        trip = RAMP_START_MV + step * RAMP_STEP_MV;
        decide(trip);
        found = decided === 1'b1;
      end
      expected = law_mv(code, 0);
      check(found && trip - expected <= TRIP_TOLERANCE_MV && expected - trip <= TRIP_TOLERANCE_MV,
            $sformatf("code %0d trips at %.4f mV, the law gives %.4f mV", code, trip, expected));
    end

    // THRESHOLDS
    trim = 4'd7;
    for (int level = 0; level < 4; level++) begin
      {thr1, thr0} = level;
      threshold = THR_STEP_MV * level;
      decide(threshold + 5.0);
      check(decided === 1'b1, $sformatf("THR %0d, 5 mV above gives %b", level, decided));
      decide(threshold - 5.0);
      check(decided === 1'b0, $sformatf("THR %0d, 5 mV below gives %b", level, decided));
      swapped(threshold + 5.0);
      cycle();
      check(decided === 1'b0, $sformatf("THR %0d, taps swapped 5 mV above gives %b", level, decided));
    end
    {thr1, thr0} = 2'd0;
    swapped(-5.0);
    cycle();
    check(decided === 1'b1, $sformatf("THR 0, taps swapped 5 mV below gives %b", decided));

    // The threshold follows VREF, so at half of it THR 3 sits at 30 mV.
    {thr1, thr0} = 2'd3;
    vref = 0.6;
    decide(35.0);
    check(decided === 1'b1, $sformatf("THR 3 at VREF 0.6 V, 35 mV gives %b", decided));
    decide(25.0);
    check(decided === 1'b0, $sformatf("THR 3 at VREF 0.6 V, 25 mV gives %b", decided));
    vref = 1.2;
    {thr1, thr0} = 2'd0;

    // DELAY AGAINST OVERDRIVE
    trip = law_mv(7, 0);
    check_delays(1.0, trip, "rising");
    check_delays(-1.0, trip, "falling");

    // NOISE
    trim = 4'd7;
    for (int count = 0; count < NOISE_DECISIONS; count++) begin
      decide(law_mv(7, 0));
      noisy_decisions[count] = noisy_out;
      same_seed_decisions[count] = same_seed_out;
      other_seed_decisions[count] = other_seed_out;
    end
    highs = $countones(noisy_decisions);
    check(!$isunknown(noisy_decisions) && highs > 0 && highs < NOISE_DECISIONS,
          $sformatf("%0d of %0d noisy decisions at the trip point are high", highs, NOISE_DECISIONS));
    check(same_seed_decisions === noisy_decisions, "the same seed gives other decisions");
    check(other_seed_decisions !== noisy_decisions, "another seed gives the same decisions");

    // UNPOWERED AND UNBIASED
    watching = 0;
    decide(10.0);
    vdd = 1'b0;
    #0.1 check(out === 1'bx, $sformatf("OUT is %b with VDD low", out));
    decide(10.0);
    check(decided === 1'bx, $sformatf("a decision with VDD low gives %b", decided));
    vdd = 1'b1;
    #0.1 check(out === 1'bx, $sformatf("OUT is %b after VDD returns, before an edge", out));
    decide(10.0);
    check(decided === 1'b1, $sformatf("the first decision after VDD returns gives %b", decided));
    vss = 1'bz;
    decide(10.0);
    check(decided === 1'bx, $sformatf("a decision with VSS open gives %b", decided));
    vss = 1'b0;
    decide(-10.0);
    ibias = 1'b0;
    #0.1 check(out === 1'bx, $sformatf("OUT is %b with no bias current", out));
    decide(-10.0);
    check(decided === 1'bx, $sformatf("a decision with no bias current gives %b", decided));
    ibias = 1'bz;
    decide(-10.0);
    check(decided === 1'bx, $sformatf("a decision with IBIAS open gives %b", decided));
    ibias = 1'b1;

    // UNKNOWN PINS AT THE EDGE
    decide(10.0);
    trim[2] = 1'bz;
    decide(10.0);
    check(decided === 1'bx, $sformatf("TRIM2 open at the edge gives %b", decided));
    trim = 4'd7;
    thr0 = 1'bx;
    decide(10.0);
    check(decided === 1'bx, $sformatf("THR0 unknown at the edge gives %b", decided));
    thr0 = 1'b0;
    cal = 1'bx;
    decide(10.0);
    check(decided === 1'bx, $sformatf("CAL unknown at the edge gives %b", decided));
    cal = 1'b0;
    decide(10.0);
    check(decided === 1'b1, $sformatf("the decision after the pins return gives %b", decided));
    #1.0 clk = 1'bx;
    #(READ_NS) check(out === 1'bx, $sformatf("an unknown clock edge gives %b", out));
    clk = 1'b0;

    // RESULT
    if (failures == 0) begin
      $display("PASS pumice model, %0d checks, OUT free of x and z at %0d samples", checks, samples);
      $finish;
    end
    $fatal(1, "%0d failures in %0d checks", failures, checks);
  end

endmodule
