`timescale 1ns / 1ps

module phase_divider (
  input  logic clk,
  input  logic rxen,
  input  logic test,
  output logic ck,
  output logic phase,
  output logic dphase,
  output logic enable,
  output logic rxs,
  output logic ckseq
);

  logic enable_d;
  logic gate_enable;

  // falling-edge flops, cleared while rxen is low
  always_ff @(negedge clk or negedge rxen)
    if (!rxen) begin
      rxs <= 1'b0;
      phase <= 1'b0;
    end else begin
      rxs <= 1'b1;
      phase <= !phase;
    end

  // decision phase, rising edge
  always_ff @(posedge clk or negedge rxen)
    if (!rxen)
      dphase <= 1'b0;
    else
      dphase <= phase;

  // enable, cleared at once when rxen falls or test rises
  assign enable_d = rxen && !test;

  always_ff @(negedge clk or negedge enable_d)
    if (!enable_d)
      enable <= 1'b0;
    else
      enable <= 1'b1;

  assign ck = clk && rxs;

  // sequencer clock gate, latch open while clk is low
  always_latch
    if (!clk)
      gate_enable = test;

  assign ckseq = clk && gate_enable;

endmodule
