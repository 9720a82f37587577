`timescale 1ps/1fs

module logic_tb;
  localparam real PI = 3.14159265358979;
  localparam real LO_FREQUENCY = 2.44e9;
  localparam real LO_AMPLITUDE = 0.3;
  localparam real SOURCE_STEP = 5e-12;
  localparam real CLOCK_PERIOD = 50e-9;
  localparam real RELEASE_AT = 212.5e-9;
  localparam real TIME_LIMIT = 3e-6;

  // nominal offset gain of the running quad and dac step, from the model's defaults (FEEDBACK_RESISTANCE,
  // QUAD_RESISTANCE, DAC_STEP), which only place the cases; each case checks its margin from the model it holds
  localparam real OFFSET_GAIN = 1.0 + 1599.0 / 246.0;
  localparam real STEP_AT_INPUT = 1.008e-3 / OFFSET_GAIN;
  localparam integer CASES = 17;

  real lo_p, lo_n;
  logic clk, rst_n;
  integer failures [CASES];
  logic finished [CASES];

  // lo and clock from time 0, the sources half a model step off its own steps
  initial begin
    real t;
    lo_p = 0.0;
    lo_n = 0.0;
    #(SOURCE_STEP * 1e12 / 2.0);
    forever begin
      t = $realtime * 1e-12;
      lo_p = LO_AMPLITUDE * $sin(2.0 * PI * LO_FREQUENCY * t);
      lo_n = -lo_p;
      #(SOURCE_STEP * 1e12);
    end
  end

  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    #(CLOCK_PERIOD * 1e12 / 2.0);
    forever begin
      clk = 1'b1;
      #(CLOCK_PERIOD * 1e12 / 2.0);
      clk = 1'b0;
      #(CLOCK_PERIOD * 1e12 / 2.0);
    end
  end

  initial begin
    #(RELEASE_AT * 1e12);
    rst_n = 1'b1;
  end

  // across the range, both ends and beyond them
  search_case #(.NAME("code 0"),  .TIA_OFFSET(15.25 * STEP_AT_INPUT)) code_0 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[0]), .finished(finished[0]));
  search_case #(.NAME("code 1"),  .TIA_OFFSET(14.25 * STEP_AT_INPUT)) code_1 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[1]), .finished(finished[1]));
  search_case #(.NAME("code 6"),  .TIA_OFFSET(9.25 * STEP_AT_INPUT)) code_6 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[2]), .finished(finished[2]));
  search_case #(.NAME("code 11"), .TIA_OFFSET(4.25 * STEP_AT_INPUT)) code_11 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[3]), .finished(finished[3]));
  search_case #(.NAME("code 15"), .TIA_OFFSET(0.25 * STEP_AT_INPUT)) code_15 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[4]), .finished(finished[4]));
  search_case #(.NAME("code 16"), .TIA_OFFSET(-0.75 * STEP_AT_INPUT)) code_16 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[5]), .finished(finished[5]));
  search_case #(.NAME("code 20"), .TIA_OFFSET(-4.75 * STEP_AT_INPUT)) code_20 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[6]), .finished(finished[6]));
  search_case #(.NAME("code 25"), .TIA_OFFSET(-9.75 * STEP_AT_INPUT)) code_25 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[7]), .finished(finished[7]));
  search_case #(.NAME("code 30"), .TIA_OFFSET(-14.75 * STEP_AT_INPUT)) code_30 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[8]), .finished(finished[8]));
  search_case #(.NAME("code 31"), .TIA_OFFSET(-15.75 * STEP_AT_INPUT)) code_31 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[9]), .finished(finished[9]));
  search_case #(.NAME("beyond code 0"), .TIA_OFFSET(24.0 * STEP_AT_INPUT)) beyond_0 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[10]), .finished(finished[10]));
  search_case #(.NAME("beyond code 31"), .TIA_OFFSET(-24.0 * STEP_AT_INPUT)) beyond_31 (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[11]), .finished(finished[11]));

  // the 5 mV offset of the stale-decision finding R8 in the design review, which must end at code 10
  search_case #(.NAME("5 mV at the if"), .TIA_OFFSET(5e-3 / OFFSET_GAIN)) five_millivolts (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[12]), .finished(finished[12]));

  // comparator offsets of both signs shift the residual by themselves
  search_case #(.NAME("comparator at +2 mV"), .TIA_OFFSET(3.25 * STEP_AT_INPUT + 2e-3 / OFFSET_GAIN),
                .COMPARATOR_OFFSET(2e-3)) comparator_high (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[13]), .finished(finished[13]));
  search_case #(.NAME("comparator at -1.5 mV"),
                .TIA_OFFSET(-5.75 * STEP_AT_INPUT - 1.5e-3 / OFFSET_GAIN),
                .COMPARATOR_OFFSET(-1.5e-3)) comparator_low (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[14]), .finished(finished[14]));

  // resets after two decisions and after four, away from the clock edges
  search_case #(.NAME("reset after two bits"), .TIA_OFFSET(-6.75 * STEP_AT_INPUT), .RESTART_AT(762.5e-9))
    restart_early (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[15]), .finished(finished[15]));
  search_case #(.NAME("reset after four bits"), .TIA_OFFSET(7.25 * STEP_AT_INPUT), .RESTART_AT(970e-9),
                .RESTART_LENGTH(30e-9)) restart_late (
    .lo_p(lo_p), .lo_n(lo_n), .clk(clk), .rst_n(rst_n), .failures(failures[16]), .finished(finished[16]));

  initial begin : report
    integer total;
    logic all_finished;
    #(RELEASE_AT * 1e12);
    forever begin
      #(CLOCK_PERIOD * 1e12);
      all_finished = 1'b1;
      for (int index = 0; index < CASES; index++)
        all_finished &= finished[index] === 1'b1;
      if (all_finished || $realtime * 1e-12 > TIME_LIMIT)
        break;
    end

    total = 0;
    for (int index = 0; index < CASES; index++) begin
      if (finished[index] !== 1'b1) begin
        $display("FAIL case %0d did not finish by %.1f us", index, TIME_LIMIT * 1e6);
        total += 1;
      end
      total += failures[index];
    end
    $display("failures = %0d", total);
    $finish;
  end
endmodule
