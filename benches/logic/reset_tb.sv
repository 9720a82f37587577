`timescale 1ps/1fs

module reset_tb;
  localparam real CLOCK_PERIOD = 50e-9;
  localparam real RELEASE_AT = 212.5e-9;
  localparam real COMPARATOR_DELAY = 300e-12;
  localparam integer SEARCH_CYCLES = 24;
  localparam integer SEED = 7;

  logic clk, rst_n, decision;
  logic cmp_unknown, cmp_floating, cmp_driven;
  logic [4:0] trim_unknown, trim_floating, trim_driven;
  logic done_unknown, done_floating, done_driven;
  integer unknowns;

  trim_search search_unknown (
    .clk(clk), .rst_n(rst_n), .cmp(cmp_unknown), .trim(trim_unknown), .done(done_unknown));
  trim_search search_floating (
    .clk(clk), .rst_n(rst_n), .cmp(cmp_floating), .trim(trim_floating), .done(done_floating));
  trim_search search_driven (
    .clk(clk), .rst_n(rst_n), .cmp(cmp_driven), .trim(trim_driven), .done(done_driven));

  // cmp is x or z until the release and driven from time 0 on the third search
  initial begin
    integer seed;
    seed = SEED;
    clk = 1'b0;
    rst_n = 1'b0;
    cmp_unknown = 1'bx;
    cmp_floating = 1'bz;
    decision = $random(seed);
    cmp_driven = decision;
    fork
      forever begin
        #(CLOCK_PERIOD * 1e12 / 2.0);
        clk = ~clk;
      end
      forever begin
        @(negedge clk);
        decision = $random(seed);
        #(COMPARATOR_DELAY * 1e12);
        cmp_driven = decision;
        if (rst_n === 1'b1) begin
          cmp_unknown = decision;
          cmp_floating = decision;
        end
      end
    join_none
  end

  // an x or z in any bit makes the reduction x; this icarus gives $isunknown of a concatenation as 1 whatever its bits
  function automatic logic unknown(input logic [5:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic count(input string moment);
    if (unknown({trim_unknown, done_unknown})) begin
      unknowns += 1;
      $display("FAIL cmp unknown: trim %b done %b %0s", trim_unknown, done_unknown, moment);
    end
    if (unknown({trim_floating, done_floating})) begin
      unknowns += 1;
      $display("FAIL cmp floating: trim %b done %b %0s", trim_floating, done_floating, moment);
    end
    if (unknown({trim_driven, done_driven})) begin
      unknowns += 1;
      $display("FAIL cmp driven: trim %b done %b %0s", trim_driven, done_driven, moment);
    end
  endtask

  // production test reads the im2 trim with the offset dac at code 16, which reset must hold until the release;
  // an unknown output is counted by count and not judged here
  task automatic held(input string moment);
    if (unknown({trim_unknown, done_unknown}) || unknown({trim_floating, done_floating})
        || unknown({trim_driven, done_driven}))
      return;
    if (trim_unknown !== 5'd16 || trim_floating !== 5'd16 || trim_driven !== 5'd16
        || done_unknown !== 1'b0 || done_floating !== 1'b0 || done_driven !== 1'b0)
      $fatal(1, "reset does not hold code 16 %0s: trim %b %b %b, done %b %b %b", moment, trim_unknown, trim_floating,
             trim_driven, done_unknown, done_floating, done_driven);
  endtask

  // after the assertion at time 0, then after every clock edge until the searches have ended
  initial begin
    integer cycles;
    unknowns = 0;
    #1;
    count("after reset assertion");
    held("after reset assertion");
    #(RELEASE_AT * 1e12 - 2);
    held("before the release");
    #1;
    rst_n = 1'b1;
    cycles = 0;
    while (cycles < SEARCH_CYCLES) begin
      @(clk);
      #1;
      count($sformatf("at %.1f ns", $realtime * 1e-3));
      if (clk && done_unknown === 1'b1 && done_floating === 1'b1 && done_driven === 1'b1)
        break;
      cycles += clk;
    end
    if (cycles == SEARCH_CYCLES)
      $fatal(1, "the searches had not ended %0d cycles after the release", SEARCH_CYCLES);
    $display("codes %0d, %0d and %0d", trim_unknown, trim_floating, trim_driven);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
