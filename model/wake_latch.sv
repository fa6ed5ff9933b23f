`timescale 1ns / 1ps

module wake_latch (
  input  logic ck,
  input  logic phase,
  input  logic enable,
  input  logic rxen,
  input  logic outa,
  input  logic outb,
  output logic wake_a,
  output logic wake_b
);

  logic set_a, set_b;

  assign set_a = ck && phase && enable && outa;
  assign set_b = ck && !phase && enable && outb;

  // reset-dominant, each set only while the other is clear
  always_latch begin
    if (!rxen) begin
      wake_a = 1'b0;
      wake_b = 1'b0;
    end else begin
      if (set_a && !wake_b)
        wake_a = 1'b1;
      if (set_b && !wake_a)
        wake_b = 1'b1;
    end
  end

endmodule
