`timescale 1ns / 1ps

module trim_directed_tb;

  localparam real PERIOD = 10000.0;
  localparam real DECISION_DELAY = 80.0;

  logic clk = 1'b0;
  logic rxen = 1'b0;
  logic test;
  logic phase = 1'b0;
  logic dphase = 1'b0;
  logic dec = 1'b0;
  logic gate_enable = 1'b0;
  logic ckseq;
  logic [4:0] code;
  logic trim_out;
  logic [4:0] dac_a;
  logic [4:0] dac_b;

  real force_mv = 0.0;
  real offset_mv = 0.0;
  int failures = 0;
  int cases = 0;

  olowur_trim dut (
    .clk(ckseq),
    .rst_n(test),
    .dec(dec),
    .dphase(dphase),
    .code(code),
    .trim_out(trim_out)
  );

  always #(PERIOD / 2) clk = !clk;

  // clock gate, divider and code select as the cells behave
  always_latch
    if (!clk) gate_enable = test;
  assign ckseq = clk & gate_enable;

  always @(negedge clk or negedge rxen)
    if (!rxen) phase <= 1'b0;
    else phase <= !phase;

  assign dac_a = phase ? code : 5'd0;
  assign dac_b = phase ? 5'd0 : code;

  // comparator stand-in: A wins above offset + 2 mV per A step - 2 mV per B step
  always @(posedge clk) begin
    dec <= #(DECISION_DELAY) force_mv > offset_mv + 2.0 * dac_a - 2.0 * dac_b;
    dphase <= #(DECISION_DELAY) phase;
  end

  function automatic int expected_code(real difference_mv, real offset_mv);
    int best = 0;
    for (int c = 0; c < 32; c++)
      if (2.0 * c + offset_mv < difference_mv)
        best = c;
    return best;
  endfunction

  // tester: TEST rises in the high half before the wanted first test or in its low half
  task automatic calibrate(input int wanted, input logic a_first, input int rise_ns,
                           output logic [4:0] read_a, output logic [4:0] read_b);
    logic [9:0] bits;
    do @(posedge clk); while (phase != !a_first);
    #(rise_ns) test = 1'b1;
    force_mv = 2.0 * wanted;
    for (int k = 1; k <= 30; k++) begin
      @(posedge ckseq);
      if (k >= 21)
        bits[30 - k] = trim_out;
      if (k == 10)
        #1000 force_mv = -2.0 * wanted;
    end
    #2000 test = 1'b0;
    force_mv = 0.0;
    {read_a, read_b} = bits;
  endtask

  task automatic check(input int wanted, input real offset);
    logic [4:0] read_a, read_b;
    int want_a, want_b;
    offset_mv = offset;
    want_a = expected_code(2.0 * wanted, offset);
    want_b = expected_code(2.0 * wanted, -offset);
    for (int order = 0; order < 4; order++) begin
      calibrate(wanted, order % 2 == 0, order < 2 ? 2000 : 7000, read_a, read_b);
      cases++;
      if (read_a !== want_a[4:0] || read_b !== want_b[4:0]) begin
        failures++;
        $display("FAIL wanted %0d offset %0.2f mV %s first: read A %0d B %0d, expected A %0d B %0d",
                 wanted, offset, order % 2 == 0 ? "A" : "B", read_a, read_b, want_a, want_b);
      end
      repeat (3) @(posedge clk);
    end
  endtask

  initial begin
    #1 test = 1'b0;
    repeat (2) @(posedge clk);
    #1000 rxen = 1'b1;
    repeat (2) @(posedge clk);

    check(8, 0.7);
    check(8, -0.7);
    check(8, 5.3);
    check(8, -7.9);
    check(8, 13.1);
    check(8, -15.5);
    check(8, 17.0);
    check(8, -50.0);
    check(3, 1.1);
    check(20, -4.4);
    check(31, -0.9);
    check(0, -1.0);

    // random offsets, fixed seed
    for (int n = 0; n < 40; n++)
      check(1 + $urandom_range(29), $urandom_range(8000) / 100.0 - 40.0);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
