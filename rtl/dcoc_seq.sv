// Chooses the DC-offset low-pass code: code 7 while cleared and for hold cycles after, then fl_code.
module dcoc_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [2:0] fl_code,
  input  logic [7:0] hold,
  output logic [6:0] seg_on
);

  // CLEAR
  // EN low clears like reset does. DCOC_ON follows EN with no clock, so the loop must find
  // code 7 whenever it closes, even after a short EN pulse or with CLK stopped.
  logic clear_n;
  assign clear_n = rst_n & en;

  // RELEASE SYNCHRONISER
  logic [1:0] sync;
  logic       released;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};
  end

  assign released = sync[1];

  // HOLD COUNT
  logic [7:0] count;
  logic       running;
  logic       done;

  assign done = running | (released & (count == hold));

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count   <= 8'd0;
      running <= 1'b0;
    end else begin
      running <= done;
      if (released && !done) count <= count + 8'd1;
    end
  end

  // CODE
  // The register holds the inverted thermometer code, so its cleared state (all zeros) is
  // code 7 and a simulator that starts every flop at zero agrees with the hardware.
  logic [6:0] thermometer;
  logic [6:0] seg_off;

  always_comb begin
    for (int i = 0; i < 7; i++) thermometer[i] = (i < fl_code);
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) seg_off <= 7'b0;
    else          seg_off <= done ? ~thermometer : 7'b0;
  end

  assign seg_on = ~seg_off;

endmodule
