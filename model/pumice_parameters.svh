// The model's parameters, declared on each testbench top so that iverilog -P can set them.
  parameter real VOS_MV = 0.0;
  parameter real SLOPE_MV = 22.0;
  parameter real WIDTH_UNITS = 12.0;
  parameter real THR_STEP_MV = 20.0;
  parameter real VREF_NOMINAL_V = 1.2;
  parameter real TCQ_1MV_NS = 1.6;
  parameter real TAU_NS = 0.12;
  parameter real TCQ_MIN_NS = 0.5;
  parameter real TCQ_MAX_NS = 3.9;
  parameter real NOISE_MV = 0.8;
  parameter integer SEED = 1;
