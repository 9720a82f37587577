`timescale 1ps/1fs

// the bench script fills in the model's parameters; the stimulus is set with iverilog -P
module tone_bench;
  parameter real VDD = 1.2;
  parameter real LO_FREQUENCY = 2.44e9;
  parameter real LO_AMPLITUDE = 0.3;
  // differential peak at the pads
  parameter real TONE1_FREQUENCY = 2.444e9;
  parameter real TONE1_AMPLITUDE = 5e-3;
  parameter real TONE2_FREQUENCY = 2.4435e9;
  parameter real TONE2_AMPLITUDE = 0.0;
  parameter integer CODE = 16;
  parameter integer IM2_CODE = 0;
  parameter real STOP_TIME = 350e-9;
  parameter real SAMPLE_TIME = 1e-9;
  parameter real SOURCE_STEP = 5e-12;

  localparam real PI = 3.14159265358979;

  real vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, ibias;
  logic [4:0] trim;
  logic half, clk, cmp;
  logic [3:0] im2;
  real sum;
  integer count, output_file;

  tumbler_quad_model #(
@OVERRIDES@
  ) dut (
    .vdd(vdd), .vss(vss), .rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n), .if_p(if_p), .if_n(if_n),
    .ibias(ibias), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
    .half(half), .clk(clk), .cmp(cmp), .im2_sign(im2[3]), .im2_mag2(im2[2]), .im2_mag1(im2[1]),
    .im2_mag0(im2[0])
  );

  // sources offset by half their step from the model's own steps, so the two never race
  initial begin
    real t, rf;
    vdd = VDD;
    vss = 0.0;
    ibias = 0.0;
    trim = CODE;
    im2[3] = IM2_CODE < 0;
    im2[2:0] = IM2_CODE < 0 ? -IM2_CODE : IM2_CODE;
    half = 1'b0;
    clk = 1'b0;
    #(SOURCE_STEP * 1e12 / 2.0);
    forever begin
      t = $realtime * 1e-12;
      lo_p = LO_AMPLITUDE * $sin(2.0 * PI * LO_FREQUENCY * t);
      lo_n = -lo_p;
      rf = TONE1_AMPLITUDE * $sin(2.0 * PI * TONE1_FREQUENCY * t) + TONE2_AMPLITUDE * $sin(2.0 * PI * TONE2_FREQUENCY * t);
      rf_p = rf / 2.0;
      rf_n = -rf / 2.0;
      #(SOURCE_STEP * 1e12);
    end
  end

  // if difference averaged over each sample time, written at the sample's centre
  initial begin
    output_file = $fopen("model_if.txt", "w");
    $fdisplay(output_file, "time if_diff");
    repeat ($rtoi(STOP_TIME / SAMPLE_TIME + 0.5)) begin
      sum = 0.0;
      count = 0;
      repeat ($rtoi(SAMPLE_TIME / SOURCE_STEP + 0.5)) begin
        #(SOURCE_STEP * 1e12);
        sum += if_p - if_n;
        count += 1;
      end
      $fdisplay(output_file, "%.6e %.9e", $realtime * 1e-12 - SAMPLE_TIME / 2.0, sum / count);
    end
    $fclose(output_file);
    $finish;
  end
endmodule
