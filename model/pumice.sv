// Real-number model of the pumice clocked current-limit comparator.
`timescale 1ns/1ps

module pumice #(
  parameter real VOS_MV = 0.0,           // trip point at the middle of the trim law
  parameter real SLOPE_MV = 22.0,        // per unit of natural log of the width ratio
  parameter real WIDTH_UNITS = 12.0,     // threshold device, in trim units
  parameter real THR_STEP_MV = 20.0,
  parameter real VREF_NOMINAL_V = 1.2,
  parameter real TCQ_1MV_NS = 1.6,
  parameter real TAU_NS = 0.12,
  parameter real TCQ_MIN_NS = 0.5,
  parameter real TCQ_MAX_NS = 3.9,
  parameter real NOISE_MV = 0.8,         // input referred, rms
  parameter integer SEED = 1
) (
  input wire VDD,
  input wire VSS,
  input wire CLK,
  input real SNS_P,
  input real SNS_N,
  input real VREF,
  input wire IBIAS,
  input wire THR1,
  input wire THR0,
  input wire TRIM3,
  input wire TRIM2,
  input wire TRIM1,
  input wire TRIM0,
  input wire CAL,
  output logic OUT
);

  // TRIM UNITS
  // Bit b owns units 2^b - 1 to 2^(b+1) - 2 on each side. A testbench can overwrite these widths by
  // hierarchical reference to give one part its unit mismatch.
  real unit_a [0:14] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
  real unit_b [0:14] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
  real unit_cal = 1.0;

  integer noise_seed = SEED;
  logic decision = 1'bx;

  wire powered = VDD === 1'b1 && VSS === 1'b0;
  wire biased = IBIAS === 1'b1;
  wire [1:0] thr = {THR1, THR0};
  wire [3:0] code = {TRIM3, TRIM2, TRIM1, TRIM0};
  // Icarus 13 can give $isunknown of these nets concatenated in place as 1 with every bit known, so
  // they are gathered on a wire first.
  wire [6:0] controls = {thr, code, CAL};

  // TRIM LAW
  function automatic real trip_mv(input logic [3:0] code, input logic cal);
    real side_a, side_b;
    side_a = 0.0;
    side_b = cal ? unit_cal : 0.0;
    for (int b = 0; b < 4; b++)
      for (int unit = (1 << b) - 1; unit <= (1 << (b + 1)) - 2; unit++)
        if (code[b])
          side_a += unit_a[unit];
        else
          side_b += unit_b[unit];
    return VOS_MV + SLOPE_MV * $ln((WIDTH_UNITS + side_a) / (WIDTH_UNITS + side_b));
  endfunction

  // CLOCK TO OUTPUT
  function automatic real tcq_ns(input real overdrive_mv);
    real magnitude, delay;
    magnitude = overdrive_mv < 0.0 ? -overdrive_mv : overdrive_mv;
    if (magnitude == 0.0)
      return TCQ_MAX_NS;
    delay = TCQ_1MV_NS - TAU_NS * $ln(magnitude);
    if (delay < TCQ_MIN_NS)
      return TCQ_MIN_NS;
    if (delay > TCQ_MAX_NS)
      return TCQ_MAX_NS;
    return delay;
  endfunction

  // DECISION
  always @(posedge CLK) begin : decide
    real threshold_mv, noise_mv, overdrive_mv;
    if (!(powered && biased) || $isunknown(CLK) || $isunknown(controls)) begin
      decision <= 1'bx;
    end else begin
      threshold_mv = THR_STEP_MV * thr * VREF / VREF_NOMINAL_V;
      noise_mv = 0.0;
      if (NOISE_MV > 0.0)
        noise_mv = $dist_normal(noise_seed, 0, $rtoi(1000.0 * NOISE_MV + 0.5)) / 1000.0;
      overdrive_mv = 1000.0 * (SNS_P - SNS_N) - threshold_mv - trip_mv(code, CAL) + noise_mv;
      decision <= #(tcq_ns(overdrive_mv)) overdrive_mv > 0.0;
    end
  end

  // SUPPLY AND BIAS
  // The held decision is lost with the supply or the bias, so OUT stays x until the next edge after
  // they return.
  always @(powered, biased)
    if (!(powered && biased))
      decision = 1'bx;

  assign OUT = powered && biased ? decision : 1'bx;

endmodule
