`timescale 1ns / 1ps

module code_select (
  input  logic       phase,
  input  logic       test,
  input  logic [4:0] search,
  input  logic [4:0] code_a,
  input  logic [4:0] code_b,
  output logic [4:0] dac_a,
  output logic [4:0] dac_b
);

  logic [4:0] select_a, select_b;

  assign select_a = test ? search : code_a;
  assign select_b = test ? search : code_b;

  // the bank out of its test holds code 0
  assign dac_a = phase ? select_a : 5'd0;
  assign dac_b = phase ? 5'd0 : select_b;

endmodule
