`timescale 1ns / 1ps

module agreement;

  localparam real FREQUENCY = 433.0e6;
  localparam real PERIOD_NS = 10000.0;

  real amplitude_mv = 100.0;
  real source_amplitude = 0.0;
  real source_frequency = FREQUENCY;
  real tank_detune = 1.0;
  real gain_a, gain_b;
  logic clk = 1'b0;
  logic rxen = 1'b1;
  logic test = 1'b0;
  logic wake_a, wake_b, trim_out;

  // unit source, for the tank gain at the burst frequency
  tank probe (
    .amplitude(1.0),
    .frequency(FREQUENCY),
    .detune(1.0),
    .tank_a(gain_a),
    .tank_b(gain_b)
  );

  olowur_model model (
    .source_amplitude(source_amplitude),
    .source_frequency(source_frequency),
    .tank_detune(tank_detune),
    .CLK(clk),
    .RXEN(rxen),
    .TEST(test),
    .CODE_A(5'd8),
    .CODE_B(5'd8),
    .FORCE_A(0.0),
    .FORCE_B(0.0),
    .WAKE_A(wake_a),
    .WAKE_B(wake_b),
    .TRIM_OUT(trim_out)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;

  // the rectifiers step at 5 and 10 us too, so each reading waits 1 ps past that step
  initial begin
    void'($value$plusargs("amplitude_mv=%f", amplitude_mv));
    #0;
    source_amplitude = amplitude_mv * 1.0e-3 / gain_a;

    #5000.001;
    $display("model_rect_diff_5us_mv = %.4f", (model.rect_a - model.rect_b) * 1.0e3);
    #5000;
    $display("model_rect_diff_10us_mv = %.4f", (model.rect_a - model.rect_b) * 1.0e3);
    $display("model_vin_b_mv = %.4f", model.tank_b * 1.0e3);
    $finish(0);
  end

endmodule
