// Simulation-only wrapper for d_cosim, with one input vector and one output vector.
module dcoc_seq_cosim (
  input  logic [13:0] pins_in,  // clk, rst_n, en, fl_code[2:0], hold[7:0] from the MSB down
  output logic [6:0]  pins_out  // seg_on[6:0]
);

  dcoc_seq sequencer (
    .clk     (pins_in[13]),
    .rst_n   (pins_in[12]),
    .en      (pins_in[11]),
    .fl_code (pins_in[10:8]),
    .hold    (pins_in[7:0]),
    .seg_on  (pins_out)
  );

endmodule
