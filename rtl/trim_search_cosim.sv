// vlnggen reorders separate ports, so d_cosim sees one vector each way
module trim_search_cosim (
  input  logic [2:0] inputs,
  output logic [5:0] outputs
);

  trim_search search (
    .clk  (inputs[2]),
    .rst_n(inputs[1]),
    .cmp  (inputs[0]),
    .trim (outputs[4:0]),
    .done (outputs[5])
  );

endmodule
