`timescale 1ps/1fs

// trim step and comparator decisions with the lo running, then a 2.444 GHz tone converted to 4 MHz
module tumbler_quad_model_tb;
  localparam real PI = 3.14159265358979;
  localparam real LO_FREQUENCY = 2.44e9;
  localparam real RF_FREQUENCY = 2.444e9;
  localparam real IF_FREQUENCY = 4e6;
  localparam real RF_AMPLITUDE = 5e-3;
  localparam real SOURCE_STEP = 5e-12;

  real vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, ibias;
  logic [4:0] trim;
  logic half, clk, cmp;
  logic [3:0] im2;
  real rf_amplitude;
  integer failures;

  tumbler_quad_model dut (
    .vdd(vdd), .vss(vss), .rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n), .if_p(if_p), .if_n(if_n),
    .ibias(ibias), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
    .half(half), .clk(clk), .cmp(cmp), .im2_sign(im2[3]), .im2_mag2(im2[2]), .im2_mag1(im2[1]),
    .im2_mag0(im2[0])
  );

  // sources offset by half their step from the model's own steps, so the two never race
  initial begin
    real t;
    #(SOURCE_STEP * 1e12 / 2.0);
    forever begin
      t = $realtime * 1e-12;
      lo_p = 0.3 * $sin(2.0 * PI * LO_FREQUENCY * t);
      lo_n = -lo_p;
      rf_p = rf_amplitude / 2.0 * $sin(2.0 * PI * RF_FREQUENCY * t);
      rf_n = -rf_p;
      #(SOURCE_STEP * 1e12);
    end
  end

  task automatic mean_difference(input real duration, output real result);
    real sum;
    integer count;
    sum = 0.0;
    count = 0;
    repeat ($rtoi(duration / 1e-9)) begin
      #1000;
      sum += if_p - if_n;
      count += 1;
    end
    result = sum / count;
  endtask

  task automatic strobe(output logic decision);
    clk = 1'b1;
    #5000;
    clk = 1'b0;
    #2000;
    decision = cmp;
  endtask

  task automatic check(input string what, input logic good);
    if (!good) begin
      failures += 1;
      $display("FAIL %s", what);
    end else
      $display("ok   %s", what);
  endtask

  initial begin
    real at_code_16, at_code_17, at_im2_code, step_mv, real_part, imaginary_part, t, if_amplitude, gain_db;
    logic decision;
    failures = 0;
    vdd = 1.2;
    vss = 0.0;
    ibias = 0.0;
    rf_amplitude = 0.0;
    trim = 5'd16;
    im2 = 4'd0;
    half = 1'b0;
    clk = 1'b0;

    // settled at code 16, then one code up
    #200000;
    mean_difference(50e-9, at_code_16);
    trim = 5'd17;
    #100000;
    mean_difference(50e-9, at_code_17);
    step_mv = (at_code_17 - at_code_16) * 1e3;
    $display("if difference %.4f mV at code 16, %.4f mV at code 17", at_code_16 * 1e3, at_code_17 * 1e3);
    check("one code step is the dac step", $abs(step_mv / (dut.DAC_STEP * 1e3) - 1.0) < 0.02);
    check("code 16 with half low sits at a quarter step up", $abs(at_code_16 / dut.DAC_STEP - 0.25) < 0.01);

    // im2 trim at +7, then -0, which must equal +0
    trim = 5'd16;
    im2 = 4'b0111;
    #100000;
    mean_difference(50e-9, at_im2_code);
    $display("if difference %.4f mV at im2 code +7", at_im2_code * 1e3);
    check("im2 code +7 moves the offset by seven trim steps",
          $abs((at_im2_code - at_code_16) / (7.0 * dut.TRIM_OFFSET) - 1.0) < 0.02);
    im2 = 4'b1000;
    #100000;
    mean_difference(50e-9, at_im2_code);
    check("im2 code -0 leaves the offset of code 0", $abs(at_im2_code - at_code_16) < 0.02 * $abs(dut.TRIM_OFFSET));
    im2 = 4'd0;

    strobe(decision);
    check("comparator reads 1 above zero", decision === 1'b1);
    trim = 5'd14;
    #100000;
    strobe(decision);
    check("comparator reads 0 below zero", decision === 1'b0);

    // rf tone, one if period at_code_17 100 ns of settling
    trim = 5'd16;
    rf_amplitude = RF_AMPLITUDE;
    #100000;
    real_part = 0.0;
    imaginary_part = 0.0;
    repeat (25000) begin
      #10;
      t = $realtime * 1e-12;
      real_part += (if_p - if_n) * $cos(2.0 * PI * IF_FREQUENCY * t);
      imaginary_part += (if_p - if_n) * $sin(2.0 * PI * IF_FREQUENCY * t);
    end
    if_amplitude = 2.0 * $sqrt(real_part * real_part + imaginary_part * imaginary_part) / 25000.0;
    gain_db = 20.0 * $log10(if_amplitude / RF_AMPLITUDE);
    $display("conversion gain %.2f dB (%.3f mV at 4 MHz from %.1f mV at 2.444 GHz)", gain_db, if_amplitude * 1e3,
             RF_AMPLITUDE * 1e3);
    check("tone converted to the if with gain", gain_db > 20.0 && gain_db < 32.0);

    if (failures != 0)
      $fatal(1, "%0d checks failed", failures);
    $display("PASS");
    $finish;
  end
endmodule
