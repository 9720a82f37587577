module fatal_tb;
  initial $fatal(1, "stops at once");
endmodule
