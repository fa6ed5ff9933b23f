`timescale 1ns / 1ns

module olowur_trim_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic       dphase,
  output logic [4:0] code,
  output logic       trim_out
);

  // ivlng, and the model's benches, set every input to 0 before time 0, so
  // a TEST that starts low never makes a reset edge; hold the reset released
  // for the first 10 ns so that the asynchronous reset fires as it does at
  // power-up
  logic powered = 1'b0;
  initial #10 powered = 1'b1;

  olowur_trim sequencer (
    .clk(clk),
    .rst_n(powered ? rst_n : 1'b1),
    .dec(dec),
    .dphase(dphase),
    .code(code),
    .trim_out(trim_out)
  );

endmodule
