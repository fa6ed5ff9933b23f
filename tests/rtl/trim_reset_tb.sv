`timescale 1ns / 1ps

module trim_reset_tb;

  logic clk;
  logic rst_n;
  logic dec;
  logic dphase;
  logic [4:0] code;
  logic trim_out;

  int unknown_outputs = 0;
  int checks = 0;

  olowur_trim dut (
    .clk(clk),
    .rst_n(rst_n),
    .dec(dec),
    .dphase(dphase),
    .code(code),
    .trim_out(trim_out)
  );

  task automatic sample_outputs;
    checks++;
    for (int i = 0; i < 5; i++)
      if ($isunknown(code[i]))
        unknown_outputs++;
    if ($isunknown(trim_out))
      unknown_outputs++;
  endtask

  task automatic run_clocks(input int count);
    repeat (count) begin
      dec = $urandom_range(1);
      dphase = $urandom_range(1);
      #5000 clk = 1'b1;
      sample_outputs();
      #5000 clk = 1'b0;
      sample_outputs();
    end
  endtask

  initial begin
    // reset from power-up with every input unknown
    #1000 rst_n = 1'b0;
    #1000 sample_outputs();

    // the clock gate is off in reset, but a stray edge must change nothing
    clk = 1'b0;
    run_clocks(3);

    // full sequence and past its end
    #2000 rst_n = 1'b1;
    run_clocks(36);

    // reset in the middle of a search
    #2000 rst_n = 1'b0;
    #1000 sample_outputs();
    #2000 rst_n = 1'b1;
    run_clocks(12);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
