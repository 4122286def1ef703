// Tester of the pumice model that takes its commands on stdin, for the trim procedure.
`timescale 1ns/1ps

module pumice_tester;

  `include "pumice_parameters.svh"

  localparam int STDIN = 32'h8000_0000;
  localparam int STDOUT = 32'h8000_0001;
  localparam real PERIOD_NS = 4.0;
  localparam real SAMPLE_NS = 0.1;       // before the next edge, as the capturing flop
  localparam int UNITS = 15;

  logic clk = 1'b0;
  logic thr1 = 1'b0, thr0 = 1'b0, cal = 1'b0;
  logic [3:0] trim = 4'd0;
  real sns_p = 1.15, sns_n = 1.15;
  real part_offset_mv = 0.0;
  string words[$];                       // fields of the line being served
  wire out;

  pumice #(
    .VOS_MV(VOS_MV), .SLOPE_MV(SLOPE_MV), .WIDTH_UNITS(WIDTH_UNITS), .THR_STEP_MV(THR_STEP_MV),
    .VREF_NOMINAL_V(VREF_NOMINAL_V), .TCQ_1MV_NS(TCQ_1MV_NS), .TAU_NS(TAU_NS),
    .TCQ_MIN_NS(TCQ_MIN_NS), .TCQ_MAX_NS(TCQ_MAX_NS), .NOISE_MV(NOISE_MV), .SEED(SEED)
  ) dut (
    .VDD(1'b1), .VSS(1'b0), .CLK(clk), .SNS_P(sns_p), .SNS_N(sns_n), .VREF(VREF_NOMINAL_V),
    .IBIAS(1'b1), .THR1(thr1), .THR0(thr0), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]),
    .TRIM0(trim[0]), .CAL(cal), .OUT(out)
  );

  // LINE PARSING
  // Carriage return is written in octal because Verilog strings have no \r escape.
  function automatic void split(input string line);
    int start;
    words.delete();
    start = -1;
    for (int index = 0; index <= line.len(); index++) begin
      if (index == line.len() || line[index] == " " || line[index] == "\t" || line[index] == "\n"
          || line[index] == "\015") begin
        if (start >= 0)
          words.push_back(line.substr(start, index - 1));
        start = -1;
      end else if (start < 0) begin
        start = index;
      end
    end
  endfunction

  task automatic fail(input string reason);
    $fdisplay(STDOUT, "error %s", reason);
    $fflush(STDOUT);
    $fatal(1, "%s", reason);
  endtask

  task automatic number(input string word, output real value);
    string rest;
    if ($sscanf(word, "%f%s", value, rest) != 1)
      fail($sformatf("'%s' is not a number", word));
  endtask

  task automatic whole(input string word, input int lowest, input int highest, output int value);
    string rest;
    if ($sscanf(word, "%d%s", value, rest) != 1 || value < lowest || value > highest)
      fail($sformatf("'%s' is not a whole number from %0d to %0d", word, lowest, highest));
  endtask

  // COMMANDS
  task automatic set_part;
    real value;
    if (words.size() != 2 + 2 * UNITS + 1)
      fail($sformatf("part takes %0d numbers, not %0d", 2 * UNITS + 2, words.size() - 1));
    number(words[1], part_offset_mv);
    for (int unit = 0; unit < UNITS; unit++) begin
      number(words[2 + unit], value);
      dut.unit_a[unit] = value;
      number(words[2 + UNITS + unit], value);
      dut.unit_b[unit] = value;
    end
    number(words[2 + 2 * UNITS], value);
    dut.unit_cal = value;
    $fdisplay(STDOUT, "ok");
  endtask

  // The part's offset is applied at the taps, which moves the trip point exactly as VOS_MV does.
  task automatic decide;
    real sense_mv, vcm_v;
    int level, code, cal_on, settle, count;
    string answer;
    if (words.size() != 8)
      fail($sformatf("decide takes 7 fields, not %0d", words.size() - 1));
    number(words[1], sense_mv);
    number(words[2], vcm_v);
    whole(words[3], 0, 3, level);
    whole(words[4], 0, 15, code);
    whole(words[5], 0, 1, cal_on);
    whole(words[6], 0, 1_000_000, settle);
    whole(words[7], 0, 1_000_000, count);

    {thr1, thr0} = level;
    trim = code;
    cal = cal_on;
    sns_p = vcm_v + 0.5e-3 * (sense_mv - part_offset_mv);
    sns_n = vcm_v - 0.5e-3 * (sense_mv - part_offset_mv);

    answer = "";
    #(PERIOD_NS / 2);
    for (int cycle = 0; cycle < settle + count; cycle++) begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2 - SAMPLE_NS);
      if (cycle >= settle)
        answer = {answer, out === 1'b1 ? "1" : out === 1'b0 ? "0" : "x"};
      #(SAMPLE_NS);
    end
    $fdisplay(STDOUT, "decisions %s", answer);
  endtask

  initial begin : serve
    string line;
    while ($fgets(line, STDIN) > 0) begin
      split(line);
      if (words.size() == 0)
        continue;
      if (words[0] == "quit")
        break;
      if (words[0] == "part")
        set_part();
      else if (words[0] == "decide")
        decide();
      else
        fail($sformatf("unknown command '%s'", words[0]));
      $fflush(STDOUT);
    end
    $finish;
  end

endmodule
