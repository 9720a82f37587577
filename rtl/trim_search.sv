module trim_search #(
  parameter int WAIT = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] trim,
  output logic       done
);

  // reset: asynchronous assertion, release after two flip-flops
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // successive approximation, two clock cycles a bit
  localparam int COUNT_BITS = $clog2(WAIT + 1);

  logic [COUNT_BITS-1:0] wait_count;
  logic [2:0]            bit_index;
  logic                  second_cycle;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      trim         <= 5'b10000;
      done         <= 1'b0;
      wait_count   <= '0;
      bit_index    <= 3'd4;
      second_cycle <= 1'b0;
    end else if (!done) begin
      if (wait_count != COUNT_BITS'(WAIT)) begin
        wait_count <= wait_count + 1'b1;
      end else if (!second_cycle) begin
        second_cycle <= 1'b1;
      end else begin
        second_cycle <= 1'b0;
        // cmp high means the output is too high with this bit set
        if (cmp) trim[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          done <= 1'b1;
        end else begin
          trim[bit_index - 3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end
    end

endmodule
