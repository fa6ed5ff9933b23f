`timescale 1ns / 1ns

module olowur_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic       dphase,
  output logic [4:0] code,
  output logic       trim_out
);

  // every register moves on the falling edge that closes clock count + 1,
  // half a period away from the rising edge that changes DEC and DPHASE
  logic [4:0] count;
  logic [4:0] code_a;
  logic [4:0] code_b;

  logic       a_window;
  logic       b_window;
  logic [4:0] window_clock;
  logic [4:0] select;
  logic [9:0] result;

  assign a_window = count < 5'd10;
  assign b_window = !a_window && count < 5'd20;

  // clocks 2j+1 and 2j+2 of a window hold exactly one decision of each test
  assign window_clock = a_window ? count : count - 5'd10;
  assign select = 5'b10000 >> window_clock[3:1];

  assign result = {code_a, code_b};
  assign code = a_window ? code_a : code_b;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      code_a <= 5'b10000;
      code_b <= 5'b10000;
      trim_out <= 1'b0;
    end else begin
      if (count != 5'd30)
        count <= count + 5'd1;

      // keep the trial bit while the test in hand still wins
      if (a_window && dphase)
        code_a <= (code_a & ~select) | (dec ? select : 5'b0) | (select >> 1);
      if (b_window && !dphase)
        code_b <= (code_b & ~select) | (dec ? 5'b0 : select) | (select >> 1);

      // bit i is read on the rising edge of clock 21 + i
      if (count >= 5'd19 && count < 5'd29)
        trim_out <= result[5'd28 - count];
    end
  end

endmodule
