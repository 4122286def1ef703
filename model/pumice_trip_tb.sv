// Trip point of the pumice model at every trim code, without noise.
`timescale 1ns/1ps

module pumice_trip_tb;

  `include "pumice_parameters.svh"  // NOISE_MV is not passed on: each trip point is one noise-free crossing

  localparam real VCM_V = 1.15;
  localparam real SPAN_MV = 1000.0;      // either side of zero
  localparam int BISECTIONS = 22;        // 2 V down to 0.5 uV

  logic clk = 1'b0;
  logic [3:0] trim = 4'd0;
  real sns_p = VCM_V, sns_n = VCM_V;
  wire out;

  pumice #(
    .VOS_MV(VOS_MV), .SLOPE_MV(SLOPE_MV), .WIDTH_UNITS(WIDTH_UNITS), .THR_STEP_MV(THR_STEP_MV),
    .VREF_NOMINAL_V(VREF_NOMINAL_V), .TCQ_1MV_NS(TCQ_1MV_NS), .TAU_NS(TAU_NS),
    .TCQ_MIN_NS(TCQ_MIN_NS), .TCQ_MAX_NS(TCQ_MAX_NS), .NOISE_MV(0.0), .SEED(SEED)
  ) dut (
    .VDD(1'b1), .VSS(1'b0), .CLK(clk), .SNS_P(sns_p), .SNS_N(sns_n), .VREF(VREF_NOMINAL_V),
    .IBIAS(1'b1), .THR1(1'b0), .THR0(1'b0), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]),
    .TRIM0(trim[0]), .CAL(1'b0), .OUT(out)
  );

  task automatic decide(input real sense_mv, output logic decision);
    sns_p = VCM_V + 0.5e-3 * sense_mv;
    sns_n = VCM_V - 0.5e-3 * sense_mv;
    #1.0 clk = 1'b1;
    #(TCQ_MAX_NS + 0.1) decision = out;
    clk = 1'b0;
  endtask

  initial begin : run
    real low, high, middle;
    logic decision;

    for (int code = 0; code < 16; code++) begin
      trim = code;
      low = -SPAN_MV;
      high = SPAN_MV;

      // BRACKET
      decide(low, decision);
      if (decision !== 1'b0)
        $fatal(1, "error: code %0d gives %b at %.1f mV", code, decision, low);
      decide(high, decision);
      if (decision !== 1'b1)
        $fatal(1, "error: code %0d gives %b at %.1f mV", code, decision, high);

      // BISECTION
      for (int step = 0; step < BISECTIONS; step++) begin
        middle = 0.5 * (low + high);
        decide(middle, decision);
        if (decision === 1'b1)
          high = middle;
        else if (decision === 1'b0)
          low = middle;
        else
          $fatal(1, "error: code %0d gives %b at %.6f mV", code, decision, middle);
      end

      $display("trip_code%02d_mv = %.4f", code, high);
    end
    $finish;
  end

endmodule
