`timescale 1ps / 1ps

module dcoc_seq_tb;

  localparam int PERIOD_PS  = 10_000;  // 100 MHz
  localparam int SETTLE_PS  = 1_000;   // read-back delay after a rising edge
  localparam int STEP_PS    = 100;     // analog step of the model
  localparam int SAMPLE_PS  = 10_000;  // decay sampling interval
  localparam int SAMPLES    = 6_000;   // 60 us of decay
  localparam int WATCHDOG_US = 1_000;

  localparam real PI = 3.14159265358979;

  // DUT
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [2:0] fl_code = 3'd0;
  logic [7:0] hold = 8'd0;
  real        igc = 100e-6;
  real        vin = 0.0;
  real        vout;
  logic [6:0] seg_on;
  real        fl_hz;

  nelcellvga_model #(.STEP_PS(STEP_PS)) dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .fl_code (fl_code),
    .hold    (hold),
    .igc     (igc),
    .vin     (vin),
    .vout    (vout),
    .seg_on  (seg_on),
    .fl_hz   (fl_hz)
  );

  // CLOCK
  // Clearing clock_on stops CLK low after its next falling edge. Setting it again gives a
  // rising edge at the next 5 ns tick, so every timing below is taken from an edge.
  bit clock_on = 1'b1;

  always #(PERIOD_PS / 2) if (clock_on || clk) clk = ~clk;

  // BOOKKEEPING
  int    checks = 0;
  int    failures = 0;
  string missed[$];

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      missed.push_back(name);
      $display("MISS %s: %s", name, detail);
    end
  endtask

  function automatic int code_of(input logic [6:0] segments);
    for (int code = 0; code <= 7; code++)
      if (segments === 7'((1 << code) - 1)) return code;
    return -1;
  endfunction

  function automatic int now_code();
    return code_of(seg_on);
  endfunction

  // The code read 1 ns after an edge is the one that edge latched.
  task automatic next_edge(output int code);
    @(posedge clk);
    #(SETTLE_PS);
    code = now_code();
  endtask

  // Places the next event lead_ps ahead of a rising edge.
  task automatic before_edge(input int lead_ps);
    @(posedge clk);
    #(PERIOD_PS - lead_ps);
  endtask

  // HAND-OVER WINDOW
  // Edge 1 is the first rising edge after the release. Code 7 is required through edge
  // hold + 2 and the pin code from edge hold + 4 on, and edge hold + 3 may show either.
  // With exact set the release is clear of the setup window, so the pin code must come at
  // edge hold + 3 itself.
  task automatic hand_over_window(input string name, input int hold_cycles, input int pin,
                                  input bit exact);
    int    code;
    int    first = 0;
    string bad = "";

    for (int edge_index = 1; edge_index <= hold_cycles + 8; edge_index++) begin
      bit ok;
      next_edge(code);
      if (edge_index <= hold_cycles + 2)      ok = (code == 7);
      else if (edge_index == hold_cycles + 3) ok = (code == 7 || code == pin);
      else                                    ok = (code == pin);
      if (!ok && bad == "")
        bad = $sformatf("code %0d after edge %0d (hold %0d, pin code %0d)", code, edge_index,
                        hold_cycles, pin);
      if (code == pin && first == 0) first = edge_index;
    end
    check(bad == "", {name, " window"}, bad);

    if (exact)
      check(first == hold_cycles + 3, {name, " edge"},
            (first == 0) ? $sformatf("pin code %0d never seen, expected after edge %0d", pin,
                                     hold_cycles + 3)
                         : $sformatf("pin code %0d first after edge %0d, expected edge %0d",
                                     pin, first, hold_cycles + 3));
  endtask

  // Clears the sequencer with EN, then raises EN lead_ps before an edge.
  task automatic hand_over(input int hold_cycles, input int pin, input int lead_ps);
    int    code;
    string name = $sformatf("hand-over hold %0d lead %0d ps", hold_cycles, lead_ps);
    string bad = "";

    en = 1'b0;
    hold = 8'(hold_cycles);
    fl_code = 3'(pin);
    for (int edge_index = 0; edge_index < 4; edge_index++) begin
      next_edge(code);
      if (code != 7 && bad == "") bad = $sformatf("code %0d with EN low", code);
    end
    check(bad == "", {name, " en low"}, bad);

    before_edge(lead_ps);
    en = 1'b1;
    hand_over_window(name, hold_cycles, pin, lead_ps >= PERIOD_PS / 4);
  endtask

  // Brings the sequencer to a running pin code with a short hold.
  task automatic start_running(input int pin);
    int code;
    en = 1'b0;
    rst_n = 1'b1;
    hold = 8'd2;
    fl_code = 3'(pin);
    repeat (2) @(posedge clk);
    before_edge(PERIOD_PS / 2);
    en = 1'b1;
    repeat (8) next_edge(code);
  endtask

  function automatic string not_running(input int pin);
    return (now_code() == pin) ? "" : $sformatf("code %0d before the step, not pin code %0d",
                                                now_code(), pin);
  endfunction

  // PIN-CODE CHANGE
  // The new code may take the next edge or the one after, and nothing else may show.
  task automatic pin_change(input int from, input int to, input int lead_ps);
    int    code;
    string name = $sformatf("pin change %0d to %0d lead %0d ps", from, to, lead_ps);
    string bad = "";

    if (now_code() != from) bad = $sformatf("code %0d before the change", now_code());
    before_edge(lead_ps);
    fl_code = 3'(to);
    for (int edge_index = 1; edge_index <= 4; edge_index++) begin
      bit ok;
      next_edge(code);
      ok = (edge_index == 1) ? (code == from || code == to) : (code == to);
      if (!ok && bad == "") bad = $sformatf("code %0d after edge %0d", code, edge_index);
    end
    check(bad == "", name, bad);
  endtask

  // OFFSET DECAY
  // The decay after hand-over is fitted as ln|vout - final| against time, between 50 % and
  // 2 % of the deviation at the first sample, and the final value is the last sample.
  real decay_times[SAMPLES];
  real decay_values[SAMPLES];

  task automatic decay(input int pin, output real fl_fit);
    int    code;
    int    points = 0;
    real   final_value, start_deviation, deviation, tau, fl_model, span;
    real   sum_t = 0.0, sum_y = 0.0, sum_tt = 0.0, sum_ty = 0.0, slope;
    string name = $sformatf("decay pin code %0d", pin);
    string bad = "";

    en = 1'b0;
    rst_n = 1'b1;
    vin = 5e-3;
    hold = 8'd10;
    fl_code = 3'(pin);
    repeat (200) @(posedge clk);
    before_edge(PERIOD_PS / 2);
    en = 1'b1;

    for (int edge_index = 1; edge_index <= 20 && now_code() != pin; edge_index++)
      next_edge(code);
    if (now_code() != pin) bad = $sformatf("code %0d, no hand-over to the pin code", now_code());
    fl_model = fl_hz;

    for (int i = 0; i < SAMPLES; i++) begin
      #(SAMPLE_PS);
      decay_times[i] = $realtime * 1e-12;
      decay_values[i] = vout;
      if (bad == "" && code_of(seg_on) != pin)
        bad = $sformatf("code %0d during the decay", code_of(seg_on));
    end

    final_value = decay_values[SAMPLES - 1];
    start_deviation = decay_values[0] - final_value;
    for (int i = 0; i < SAMPLES; i++) begin
      deviation = (decay_values[i] - final_value) / start_deviation;
      if (deviation <= 0.5 && deviation >= 0.02) begin
        points++;
        sum_t  += decay_times[i];
        sum_y  += $ln(deviation);
        sum_tt += decay_times[i] * decay_times[i];
        sum_ty += decay_times[i] * $ln(deviation);
      end
    end

    if (points < 10) begin
      fl_fit = 0.0;
      if (bad == "") bad = $sformatf("only %0d points in the fit window", points);
    end else begin
      slope = (points * sum_ty - sum_t * sum_y) / (points * sum_tt - sum_t * sum_t);
      tau = -1.0 / slope;
      fl_fit = 1.0 / (2.0 * PI * tau);
      span = decay_times[SAMPLES - 1] - decay_times[0];
      $display("decay pin code %0d: tau %.4g us, f_L %.4g kHz fitted, %.4g kHz in the model",
               pin, tau * 1e6, fl_fit * 1e-3, fl_model * 1e-3);
      if (bad == "" && !(tau > 0.0 && span >= 10.0 * tau))
        bad = $sformatf("final value taken %.3g us after hand-over, tau %.3g us", span * 1e6,
                        tau * 1e6);
      if (bad == "" && !(fl_fit >= 0.9 * fl_model && fl_fit <= 1.1 * fl_model))
        bad = $sformatf("fitted f_L %.4g kHz against %.4g kHz in the model", fl_fit * 1e-3,
                        fl_model * 1e-3);
    end
    check(bad == "", name, bad);

    en = 1'b0;
    vin = 0.0;
  endtask

  // WATCHDOG
  initial begin
    repeat (WATCHDOG_US) #1_000_000;
    $fatal(1, "dcoc_seq_tb: no end after %0d us", WATCHDOG_US);
  end

  // SEQUENCE
  initial begin
    int    code;
    string bad;
    real   fl_slow, fl_fast;

    // Reset
    // RST_N is low from time zero with no falling edge. Verilator starts every flop at zero,
    // which the register decodes as code 7.
    bad = "";
    #(SETTLE_PS);
    if (now_code() != 7) bad = $sformatf("code %0d at time zero", now_code());
    for (int edge_index = 1; edge_index <= 5; edge_index++) begin
      next_edge(code);
      if (code != 7 && bad == "") bad = $sformatf("code %0d after edge %0d", code, edge_index);
    end
    en = 1'b1;
    fl_code = 3'd0;
    for (int edge_index = 1; edge_index <= 5; edge_index++) begin
      next_edge(code);
      if (code != 7 && bad == "") bad = $sformatf("code %0d with EN high", code);
    end
    check(bad == "", "reset", bad);

    bad = "";
    en = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    for (int edge_index = 1; edge_index <= 20; edge_index++) begin
      next_edge(code);
      if (code != 7 && bad == "") bad = $sformatf("code %0d after edge %0d", code, edge_index);
    end
    check(bad == "", "reset released with en low", bad);

    // Hand-over, mid-cycle and 1 ps ahead of an edge
    hand_over(0, 3, PERIOD_PS / 2);
    hand_over(0, 3, 1);
    hand_over(30, 0, PERIOD_PS / 2);
    hand_over(30, 0, 1);
    hand_over(255, 5, PERIOD_PS / 2);
    hand_over(255, 5, 1);

    // Pin-code changes through every code
    start_running(2);
    pin_change(2, 6, PERIOD_PS / 2);
    pin_change(6, 0, 1);
    pin_change(0, 7, PERIOD_PS / 2);
    pin_change(7, 1, 1);
    pin_change(1, 5, PERIOD_PS / 2);
    pin_change(5, 3, 1);
    pin_change(3, 4, PERIOD_PS / 2);

    // R1, EN low pulse between two edges
    start_running(1);
    bad = not_running(1);
    @(posedge clk);
    #(2_000);
    en = 1'b0;
    #1;
    if (now_code() != 7 && bad == "") bad = $sformatf("code %0d 1 ps after EN fell", now_code());
    #(3_000);
    en = 1'b1;
    #1;
    if (now_code() != 7 && bad == "") bad = $sformatf("code %0d 1 ps after EN rose", now_code());
    check(bad == "", "R1 en low pulse", bad);
    hand_over_window("R1 en low pulse", 2, 1, 1'b1);

    // R1, EN high pulse between two edges
    en = 1'b0;
    hold = 8'd0;
    fl_code = 3'd0;
    repeat (3) @(posedge clk);
    bad = "";
    #(2_000);
    en = 1'b1;
    #1;
    if (now_code() != 7) bad = $sformatf("code %0d 1 ps after EN rose", now_code());
    #(3_000);
    en = 1'b0;
    #1;
    if (now_code() != 7 && bad == "") bad = $sformatf("code %0d 1 ps after EN fell", now_code());
    for (int edge_index = 1; edge_index <= 3; edge_index++) begin
      next_edge(code);
      if (code != 7 && bad == "") bad = $sformatf("code %0d after edge %0d", code, edge_index);
    end
    check(bad == "", "R1 en high pulse", bad);

    // R1, EN toggled with CLK stopped
    start_running(0);
    bad = not_running(0);
    @(posedge clk);
    clock_on = 1'b0;
    @(negedge clk);
    #(20_000);
    en = 1'b0;
    #1;
    if (now_code() != 7 && bad == "") bad = $sformatf("code %0d 1 ps after EN fell", now_code());
    #(20_000);
    en = 1'b1;
    for (int sample = 0; sample < 50; sample++) begin
      #(PERIOD_PS);
      if (clk !== 1'b0 && bad == "") bad = "CLK did not stay stopped";
      if (now_code() != 7 && bad == "")
        bad = $sformatf("code %0d %0d ns after EN rose", now_code(), (sample + 1) * 10);
    end
    check(bad == "", "R1 clock stopped", bad);
    clock_on = 1'b1;
    hand_over_window("R1 clock restarted", 2, 0, 1'b1);

    // RST_N low while running
    start_running(3);
    bad = not_running(3);
    @(posedge clk);
    #(4_000);
    rst_n = 1'b0;
    #1;
    if (now_code() != 7 && bad == "")
      bad = $sformatf("code %0d 1 ps after RST_N fell", now_code());
    for (int edge_index = 1; edge_index <= 3; edge_index++) begin
      next_edge(code);
      if (code != 7 && bad == "") bad = $sformatf("code %0d after edge %0d", code, edge_index);
    end
    check(bad == "", "rst_n low while running", bad);
    before_edge(PERIOD_PS / 2);
    rst_n = 1'b1;
    hand_over_window("rst_n released", 2, 3, 1'b1);

    // Offset decay at two pin codes
    decay(2, fl_slow);
    decay(5, fl_fast);
    check(fl_fast > fl_slow, "decay order",
          $sformatf("f_L %.4g kHz at code 5, %.4g kHz at code 2", fl_fast * 1e-3,
                    fl_slow * 1e-3));

    // Summary
    $display("passed %0d of %0d checks", checks - failures, checks);
    if (missed.size() == 0) $display("missed checks: none");
    else begin
      $display("missed checks:");
      foreach (missed[i]) $display("  %s", missed[i]);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
