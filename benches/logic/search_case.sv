`timescale 1ps/1fs

module search_case #(
  parameter NAME = "case",
  parameter real TIA_OFFSET = 0.0,
  parameter real COMPARATOR_OFFSET = 0.0,
  parameter real RESTART_AT = 0.0,
  parameter real RESTART_LENGTH = 100e-9
) (
  input real lo_p,
  input real lo_n,
  input logic clk,
  input logic rst_n,
  output integer failures,
  output logic finished
);

  localparam real PICOSECOND = 1e-12;
  localparam real SETTLED_AFTER_DONE = 150e-9;
  localparam real LEAST_STROBE_AGE = 70e-9;
  localparam real RESIDUAL_TOLERANCE = 0.03;
  localparam integer SEARCH_CYCLES = 24;

  real vdd, vss, rf_p, rf_n, if_p, if_n, ibias;
  logic [4:0] trim;
  logic done, cmp, restart_n, search_rst_n;

  tumbler_quad_model #(
    .TIA_OFFSET(TIA_OFFSET),
    .COMPARATOR_OFFSET(COMPARATOR_OFFSET)
  ) channel (
    .vdd(vdd), .vss(vss), .rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n), .if_p(if_p), .if_n(if_n),
    .ibias(ibias), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
    .half(done), .clk(clk), .cmp(cmp), .im2_sign(1'b0), .im2_mag2(1'b0), .im2_mag1(1'b0), .im2_mag0(1'b0)
  );

  trim_search search (
    .clk(clk),
    .rst_n(search_rst_n),
    .cmp(cmp),
    .trim(trim),
    .done(done)
  );

  assign search_rst_n = rst_n & restart_n;

  // where the search must end, from the model's own parameters; half low sets every code a quarter step down
  real step, threshold, if_offset, position;
  integer expected_code;

  initial begin
    vdd = 1.2;
    vss = 0.0;
    rf_p = 0.0;
    rf_n = 0.0;
    ibias = 0.0;
    restart_n = 1'b1;
    failures = 0;
    finished = 1'b0;
    step = channel.DAC_STEP;
    threshold = channel.COMPARATOR_OFFSET;
    if_offset = channel.TIA_OFFSET * (1.0 + channel.FEEDBACK_RESISTANCE / channel.QUAD_RESISTANCE);
    position = (threshold - if_offset) / step + channel.DAC_ZERO_CODE + 0.25;
    expected_code = position < 0.0 ? 0 : position >= 31.0 ? 31 : $rtoi($floor(position));
    if (position > -1.0 && position < 32.0 && $abs(position - $floor(position + 0.5)) < 0.05)
      fail($sformatf("the case sits %.3f steps from a decision level", position - $floor(position + 0.5)));
  end

  task automatic fail(input string what);
    failures += 1;
    $display("FAIL %0s: %0s", NAME, what);
  endtask

  function automatic real if_difference;
    return if_p - if_n;
  endfunction

  function automatic integer lowest_bit(input logic [4:0] code);
    for (int index = 0; index < 5; index++)
      if (code[index])
        return index;
    return -1;
  endfunction

  // a reset in the middle of the search
  initial
    if (RESTART_AT > 0.0) begin
      #(RESTART_AT / PICOSECOND);
      restart_n = 1'b0;
      #(RESTART_LENGTH / PICOSECOND);
      restart_n = 1'b1;
    end

  always @(negedge search_rst_n) begin
    #1;
    if (trim !== 5'd16 || done !== 1'b0)
      fail($sformatf("reset at %.1f ns left code %b and done %b", $realtime * 1e-3, trim, done));
  end

  // the code and its age at each strobe
  real code_set_at, strobe_age;
  logic [4:0] strobe_code;

  always @(trim)
    code_set_at = $realtime * PICOSECOND;

  always @(negedge clk) begin
    strobe_code = trim;
    strobe_age = $realtime * PICOSECOND - code_set_at;
  end

  // every rising edge: hold in reset, a decision, or nothing
  integer edges_since_release, decisions;
  real residual_before, trial_moment;
  logic [4:0] trial_code;

  always @(posedge search_rst_n) begin
    edges_since_release = 0;
    decisions = 0;
    finished = 1'b0;
  end

  always @(posedge clk) begin : decision
    logic [4:0] old_trim, expected_trim;
    logic old_done, old_cmp, keep, expected_done;
    integer bit_index;
    real settled;
    old_trim = trim;
    old_done = done;
    old_cmp = cmp;
    settled = if_difference();
    #1;

    if (search_rst_n !== 1'b1) begin
      if (trim !== 5'd16 || done !== 1'b0)
        fail($sformatf("in reset at %.1f ns with code %b and done %b", $realtime * 1e-3, trim, done));
    end else begin
      edges_since_release += 1;
      if (channel.half !== done)
        fail($sformatf("half %b with done %b at %.1f ns", channel.half, done, $realtime * 1e-3));

      if (old_done === 1'b1) begin
        if (trim !== old_trim || done !== 1'b1)
          fail($sformatf("code moved from %0d to %0d after done", old_trim, trim));
      end else if (trim !== old_trim || done !== 1'b0) begin
        bit_index = lowest_bit(old_trim);
        decisions += 1;
        if (decisions == 1 && old_trim !== 5'd16)
          fail($sformatf("the first trial was code %0d", old_trim));
        if (decisions == 1 && edges_since_release < search.WAIT + 2)
          fail($sformatf("the first decision came %0d edges after the release", edges_since_release));

        // each decision must read a strobe of its own code, taken once the if had settled
        if (strobe_code !== old_trim || strobe_age < LEAST_STROBE_AGE)
          fail($sformatf("the decision on code %0d read a strobe of code %0d taken %.1f ns after it was set",
                         old_trim, strobe_code, strobe_age * 1e9));

        if (bit_index < 0) begin
          fail("a decision on code 0, which has no trial bit");
        end else begin
          keep = old_trim <= position;
          expected_trim = old_trim;
          if (!keep)
            expected_trim[bit_index] = 1'b0;
          if (bit_index > 0)
            expected_trim[bit_index - 1] = 1'b1;
          expected_done = bit_index == 0;
          if (trim !== expected_trim || done !== expected_done)
            fail($sformatf("code %0d with cmp %b went to %0d and done %b, the offset calls for %0d and done %b",
                           old_trim, old_cmp, trim, done, expected_trim, expected_done));
        end

        if (done === 1'b1) begin
          residual_before = settled;
          trial_code = old_trim;
          trial_moment = $realtime * PICOSECOND;
        end
      end

      if (done !== 1'b1 && edges_since_release > SEARCH_CYCLES && !finished) begin
        fail($sformatf("no done %0d edges after the release", edges_since_release));
        finished = 1'b1;
      end
    end
  end

  // the half step, once the residual has settled
  always @(posedge done) begin : ending
    real residual, expected_residual, centred;
    #(SETTLED_AFTER_DONE / PICOSECOND);
    if (done !== 1'b1 || search_rst_n !== 1'b1)
      disable ending;
    residual = if_difference();
    expected_residual = residual_before + step * ($itor(trim) - $itor(trial_code) + 0.5);
    centred = (residual - threshold) / step;
    $display("%-24s tia offset %8.4f mV, if offset %8.3f mV, code %2d (expected %2d), residual %7.3f mV",
             NAME, channel.TIA_OFFSET * 1e3, if_offset * 1e3, trim, expected_code, residual * 1e3);

    if (trim !== expected_code)
      fail($sformatf("ended at code %0d, the offset calls for %0d", trim, expected_code));
    if ($abs(residual - expected_residual) > RESIDUAL_TOLERANCE * step)
      fail($sformatf("the last code and the half step moved the residual by %.3f mV, not %.3f mV",
                     (residual - residual_before) * 1e3, (expected_residual - residual_before) * 1e3));
    if (position >= 0.0 && position < 32.0 && $abs(centred) > 0.5 + RESIDUAL_TOLERANCE)
      fail($sformatf("residual %.3f mV is %.2f steps from the comparator threshold", residual * 1e3, centred));
    if (position < 0.0 && centred < 0.5)
      fail($sformatf("at the low end of the range the residual %.3f mV is not above the threshold", residual * 1e3));
    if (position >= 32.0 && centred > -0.5)
      fail($sformatf("at the high end of the range the residual %.3f mV is not below the threshold",
                     residual * 1e3));
    finished = 1'b1;
  end

endmodule
