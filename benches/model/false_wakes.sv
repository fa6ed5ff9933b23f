`timescale 1ns / 1ps

module false_wakes;

  localparam int DECISIONS = 100000;
  localparam int SEED = 1;
  localparam real PERIOD_NS = 10000.0;

  logic clk = 1'b0;
  logic rxen = 1'b0;
  logic test = 1'b0;
  logic wake_a, wake_b, trim_out;
  int decisions = 0;
  int wins = 0;

  // no rf, so the rectifiers sit at idle and a coarse step is exact
  olowur_model #(.NOISE(1'b1), .SEED(SEED), .STEP_NS(1000.0)) model (
    .source_amplitude(0.0),
    .source_frequency(433.0e6),
    .tank_detune(1.0),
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

  always @(posedge model.ck)
    if (model.enable)
      decisions++;

  // wins, also once a wake is latched
  always @(posedge model.latches.set_a or posedge model.latches.set_b)
    if (model.latches.set_a === 1'b1 || model.latches.set_b === 1'b1)
      wins++;

  initial begin
    repeat (2) @(posedge clk);
    #1000 rxen = 1'b1;
    wait (decisions == DECISIONS);
    @(negedge clk);

    $display("note: estimate, from .noise-estimated rectifier and comparator noise drawn per decision (sigma %.1f uV, seed %0d), not a transient noise simulation",
             model.comparator.sigma * 1.0e6, SEED);
    $display("note: code-8 thresholds %+.3f mV (a test) and %+.3f mV (b test) at the idle common mode of %.0f mV",
             model.comparator.threshold(model.rect_a, 8, 0) * 1.0e3,
             model.comparator.threshold(model.rect_a, 0, 8) * 1.0e3, model.rect_a * 1.0e3);
    $display("decisions = %0d", decisions);
    $display("false_wakes = %0d", wins);
    $display("wake_a = %0d", wake_a);
    $display("wake_b = %0d", wake_b);
    $finish(0);
  end

endmodule
