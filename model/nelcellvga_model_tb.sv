// Drives the model as the model bench drives the transistors, and prints its figures.
`timescale 1ps / 1ps

module nelcellvga_model_tb;

  localparam real PI = 3.14159265358979;
  localparam int  STEP_PS = 20;
  localparam real FREQUENCY = 20e6;
  localparam real AMPLITUDE = 1e-3;
  localparam int  PERIOD_STEPS = 2500;  // one 20 MHz period

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [2:0] fl_code = 3'd0;
  logic [7:0] hold = 8'd0;
  real        igc = 100e-6;
  real        vin = 0.0;
  real        vout, fl_hz;
  logic [6:0] seg_on;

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

  always #5000 clk = ~clk;

  function automatic string label(real current);
    return $sformatf("%0du", $rtoi(current * 1e6 + 0.5));
  endfunction

  // GAIN AT 20 MHz
  // In-phase and quadrature sums over whole periods after two periods of settling.
  task automatic measure_gain(input real current, output real gain_db);
    real phase, in_phase, quadrature;
    igc = current;
    in_phase = 0.0;
    quadrature = 0.0;
    for (int step = 0; step < 6 * PERIOD_STEPS; step++) begin
      phase = 2.0 * PI * FREQUENCY * step * STEP_PS * 1e-12;
      vin = AMPLITUDE * $sin(phase);
      #(STEP_PS);
      if (step >= 2 * PERIOD_STEPS) begin
        in_phase += vout * $sin(phase);
        quadrature += vout * $cos(phase);
      end
    end
    vin = 0.0;
    gain_db = 20.0 * $log10(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / (4 * PERIOD_STEPS) / AMPLITUDE);
  endtask

  real gain_db;
  real gain_points [5];
  real record_points [2];

  initial begin
    gain_points = '{1e-6, 3e-6, 10e-6, 30e-6, 100e-6};
    record_points = '{1e-6, 100e-6};
    #20000 rst_n = 1'b1;
    #10000 en = 1'b1;
    #100000;

    foreach (gain_points[i]) begin
      measure_gain(gain_points[i], gain_db);
      $display("gain_%s = %.4f", label(gain_points[i]), gain_db);
    end

    // curve for the datasheet, 8 points a decade, printed without "=" so it is no figure
    for (int i = 0; i <= 16; i++) begin
      measure_gain(1e-6 * 10.0 ** (i / 8.0), gain_db);
      $display("curve %.4e %.4f", 1e-6 * 10.0 ** (i / 8.0), gain_db);
    end

    foreach (record_points[i]) begin
      igc = record_points[i];
      fl_code = 3'd0;
      #20000 $display("fl_%s_0 = %.6e", label(igc), fl_hz);
      fl_code = 3'd7;
      #20000 $display("fl_%s_7 = %.6e", label(igc), fl_hz);
      $display("bw_%s = %.6e", label(igc), dut.pole_hz * $sqrt(2.0 ** (1.0 / 3.0) - 1.0));
      $display("t0_%s = %.6e", label(igc), dut.t0);
    end

    $display("model bench done");
    $finish;
  end

endmodule
