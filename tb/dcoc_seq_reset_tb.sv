`timescale 1ns / 1ps

module dcoc_seq_reset_tb;

  // CASES
  // Every case has its own instance, so its flops start unknown. A clock that is not driven
  // stays x, and RST_N then falls from x, as at power-up.
  localparam int CASES = 6;

  typedef enum int {HELD_LOW, RUNNING, UNDRIVEN} clock_mode_e;

  clock_mode_e clock_mode [CASES] = '{HELD_LOW, HELD_LOW, RUNNING, RUNNING, UNDRIVEN, UNDRIVEN};
  bit          en_level   [CASES] = '{1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1};
  string       clock_names [3]    = '{"held low", "running", "undriven"};

  logic       clk   [CASES];
  logic       rst_n [CASES];
  logic       en    [CASES];
  logic [6:0] seg_on [CASES];

  for (genvar c = 0; c < CASES; c++) begin : g_case
    dcoc_seq dut (
      .clk     (clk[c]),
      .rst_n   (rst_n[c]),
      .en      (en[c]),
      .fl_code (3'd2),
      .hold    (8'd3),
      .seg_on  (seg_on[c])
    );

    always #5 if (clock_mode[c] == RUNNING) clk[c] = (clk[c] === 1'b1) ? 1'b0 : 1'b1;
  end

  // COUNTING
  int unknown [CASES];

  function automatic int unknown_bits(input logic [6:0] value);
    int bits = 0;
    for (int i = 0; i < 7; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) bits++;
    return bits;
  endfunction

  task automatic sample(input string when);
    for (int c = 0; c < CASES; c++) begin
      if (unknown_bits(seg_on[c]) > 0)
        $display("case %0d: seg_on %b %s", c, seg_on[c], when);
      unknown[c] += unknown_bits(seg_on[c]);
    end
  endtask

  // SEQUENCE
  // Inputs are driven at 1 ns rather than at time zero, to keep clear of the start-up race
  // between this block and the flops' own processes.
  initial begin
    int total;

    #1;
    for (int c = 0; c < CASES; c++) begin
      en[c] = en_level[c];
      if (clock_mode[c] == HELD_LOW) clk[c] = 1'b0;
      if (clock_mode[c] != UNDRIVEN) rst_n[c] = 1'b1;
    end

    #40;
    for (int c = 0; c < CASES; c++)
      $display("case %0d: %0d unknown bits before reset", c, unknown_bits(seg_on[c]));

    for (int c = 0; c < CASES; c++) rst_n[c] = 1'b0;
    #1 sample("at once after reset");
    #100 sample("100 ns into reset");

    for (int c = 0; c < CASES; c++) rst_n[c] = 1'b1;
    #1 sample("at once after release");
    #200 sample("200 ns after release");

    total = 0;
    for (int c = 0; c < CASES; c++) begin
      $display("case %0d, clock %s, en %0d: %0d unknown bits", c, clock_names[clock_mode[c]],
               en_level[c], unknown[c]);
      total += unknown[c];
    end
    $display("reset_unknown = %0d", total);
    $finish;
  end

endmodule
