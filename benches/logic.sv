`timescale 1ns / 1ps

module trim_model_tb;

  localparam real PERIOD_NS = 10000.0;
  localparam real COMMON_MODE = 0.1;
  localparam real CODE_STEP = 2.0e-3;

  logic clk = 1'b0;
  logic rxen = 1'b0;
  logic test = 1'b0;
  real force_a = 0.0;
  real force_b = 0.0;
  logic wake_a, wake_b, trim_out;

  int failures = 0;
  int cases = 0;
  int wrong_wakes = 0;
  real first_wrong_wake;
  int activity_without_rxen = 0;

  // noise off and a coarse rectifier step, because test mode does not select the
  // rectifiers. the codes in use keep the idle receiver from waking between runs.
  olowur_model #(.NOISE(1'b0), .STEP_NS(1000.0)) model (
    .source_amplitude(0.0),
    .source_frequency(433.0e6),
    .tank_detune(1.0),
    .CLK(clk),
    .RXEN(rxen),
    .TEST(test),
    .CODE_A(5'd8),
    .CODE_B(5'd8),
    .FORCE_A(force_a),
    .FORCE_B(force_b),
    .WAKE_A(wake_a),
    .WAKE_B(wake_b),
    .TRIM_OUT(trim_out)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;

  // monitors
  always @(posedge clk) begin
    if ((test || !rxen) && (wake_a !== 1'b0 || wake_b !== 1'b0)) begin
      if (wrong_wakes == 0)
        first_wrong_wake = $realtime;
      wrong_wakes++;
    end
    if (!rxen && (model.phase !== 1'b0 || model.dphase !== 1'b0))
      activity_without_rxen++;
  end

  always @(posedge model.ck)
    if (!rxen)
      activity_without_rxen++;

  // highest code whose threshold lies below the forced difference
  function automatic int expected_code(input bit a_test, input real difference);
    int best;
    best = 0;
    for (int code = 0; code < 32; code++)
      if (a_test ? difference > model.comparator.threshold(COMMON_MODE, code, 0)
                 : difference < model.comparator.threshold(COMMON_MODE, 0, code))
        best = code;
    return best;
  endfunction

  task automatic set_force(input real difference);
    force_a = COMMON_MODE + difference / 2.0;
    force_b = COMMON_MODE - difference / 2.0;
  endtask

  // tester, with TEST rising in the high or low half of the period before the first
  // test's. stop_clock lowers TEST early, and RXEN is low from rxen_low_from to rxen_low_to.
  logic [9:0] bits;

  task automatic calibrate(input real difference_a, input real difference_b, input bit a_first,
                           input bit high_half, input int stop_clock, input int rxen_low_from,
                           input int rxen_low_to);
    bits = 'x;
    do
      @(posedge clk);
    while (model.phase != !a_first);
    #(high_half ? 2000 : 7000);

    set_force(difference_a);
    test = 1'b1;
    if (rxen_low_from == 0)
      rxen = 1'b0;

    for (int k = 1; k <= 30; k++) begin
      @(posedge clk);
      if (k >= 21)
        bits[30 - k] = trim_out;
      if (k == stop_clock) begin
        #(high_half ? 2000 : 7000) test = 1'b0;
        set_force(0.0);
        return;
      end
      if (k == rxen_low_from)
        #1000 rxen = 1'b0;
      if (k == rxen_low_to)
        #1000 rxen = 1'b1;
      if (k == 10)
        #(0.75 * PERIOD_NS) set_force(difference_b);
    end

    #2000 test = 1'b0;
    set_force(0.0);
    rxen = 1'b1;
  endtask

  task automatic check_codes(input string label, input real difference_a,
                             input real difference_b);
    int want_a, want_b;
    want_a = expected_code(1'b1, difference_a);
    want_b = expected_code(1'b0, difference_b);
    cases++;
    if (bits[9:5] !== want_a[4:0] || bits[4:0] !== want_b[4:0]) begin
      failures++;
      $display("FAIL %s, forced %+.3f and %+.3f mV: read a %0d b %0d, expected a %0d b %0d",
               label, difference_a * 1.0e3, difference_b * 1.0e3, bits[9:5], bits[4:0], want_a,
               want_b);
    end
  endtask

  // tester procedure for a wanted code
  task automatic trim(input string label, input int wanted, input bit a_first,
                      input bit high_half);
    calibrate(CODE_STEP * wanted, -CODE_STEP * wanted, a_first, high_half, 0, -1, -1);
    check_codes({label, $sformatf(", wanted %0d", wanted)}, CODE_STEP * wanted,
                -CODE_STEP * wanted);
    repeat (3) @(posedge clk);
  endtask

  // halfway between the thresholds of a code and the next, so the search must end on it
  function automatic real between(input bit a_test, input int code);
    real here, next;
    here = a_test ? model.comparator.threshold(COMMON_MODE, code, 0)
                  : model.comparator.threshold(COMMON_MODE, 0, code);
    next = a_test ? model.comparator.threshold(COMMON_MODE, code + 1, 0)
                  : model.comparator.threshold(COMMON_MODE, 0, code + 1);
    return (here + next) / 2.0;
  endfunction

  function automatic string order(input bit a_first, input bit high_half);
    return {a_first ? "a" : "b", " first, test rising in the ", high_half ? "high" : "low",
            " half"};
  endfunction

  initial begin
    repeat (2) @(posedge clk);
    #1000 rxen = 1'b1;
    repeat (2) @(posedge clk);

    // every wanted code of each test, both test phases, test rising in either half
    for (int wanted = 0; wanted < 32; wanted++)
      for (int variant = 0; variant < 4; variant++)
        trim(order(variant < 2, variant % 2 == 0), wanted, variant < 2, variant % 2 == 0);

    // every result code of each search, from a difference between two thresholds
    for (int code = 0; code < 32; code++)
      for (int variant = 0; variant < 2; variant++) begin
        calibrate(between(1'b1, code), between(1'b0, code), variant == 0, variant == 0, 0, -1, -1);
        check_codes({order(variant == 0, variant == 0), $sformatf(", result %0d", code)},
                    between(1'b1, code), between(1'b0, code));
        repeat (3) @(posedge clk);
      end

    // test lowered in mid-search: the sequencer resets, and a fresh calibration is right
    for (int stop = 3; stop <= 27; stop += 6)
      for (int variant = 0; variant < 2; variant++) begin
        calibrate(CODE_STEP * (25 - stop), -CODE_STEP * (25 - stop), variant == 0, variant == 0,
                  stop, -1, -1);
        #1000;
        cases++;
        if (model.search !== 5'b10000 || trim_out !== 1'b0) begin
          failures++;
          $display("FAIL test lowered after clock %0d, %s: search code %b and TRIM_OUT %b, not reset",
                   stop, order(variant == 0, variant == 0), model.search, trim_out);
        end
        repeat (2) @(posedge clk);
        trim($sformatf("fresh calibration after test lowered at clock %0d", stop), stop + 1,
             variant == 1, variant == 0);
      end

    // rxen low stops the comparator clock and holds phase and dphase at 0, so no decision
    // is taken and no wake is set. the sequencer keeps counting, so the codes of that run
    // are not valid, and a fresh calibration with rxen high must be right.
    for (int variant = 0; variant < 3; variant++) begin
      int from, to;
      from = variant == 0 ? 0 : variant == 1 ? 4 : 13;
      to = variant == 0 ? 31 : variant == 1 ? 6 : 16;
      activity_without_rxen = 0;
      calibrate(CODE_STEP * 11, -CODE_STEP * 11, variant != 1, 1'b1, 0, from, to);
      cases++;
      if (activity_without_rxen != 0 || $isunknown(bits)) begin
        failures++;
        $display("FAIL rxen low from clock %0d to %0d: %0d decisions or phases without rxen, TRIM_OUT read %b",
                 from, to, activity_without_rxen, bits);
      end
      repeat (2) @(posedge clk);
      trim($sformatf("fresh calibration after rxen low from clock %0d to %0d", from, to),
           11 + variant, variant == 1, 1'b0);
    end

    // no wake in test mode or with rxen low, over every run above
    cases++;
    if (wrong_wakes != 0) begin
      failures++;
      $display("FAIL a wake was high in test mode or with RXEN low on %0d clocks, first at %.1f us",
               wrong_wakes, first_wrong_wake * 1.0e-3);
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
