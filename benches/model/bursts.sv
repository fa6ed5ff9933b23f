`timescale 1ns / 1ps

module bursts;

  localparam real PERIOD_NS = 10000.0;
  localparam real F_A = 433.0e6;
  localparam real F_B = 915.0e6;
  localparam real BURST_DELAY_NS = 200.0;

  string sweep;
  string csv_name;
  int csv = 1;

  real source_amplitude = 0.0;
  real source_frequency = F_A;
  real tank_detune = 1.0;
  logic clk = 1'b0;
  logic rxen = 1'b0;
  logic test = 1'b0;
  logic wake_a, wake_b, trim_out;
  real wake_time;

  real gain_a_at_a, gain_b_at_a, gain_a_at_b, gain_b_at_b;

  // tank gains at the band centres
  tank probe_a (
    .amplitude(1.0),
    .frequency(F_A),
    .detune(1.0),
    .tank_a(gain_a_at_a),
    .tank_b(gain_b_at_a)
  );

  tank probe_b (
    .amplitude(1.0),
    .frequency(F_B),
    .detune(1.0),
    .tank_a(gain_a_at_b),
    .tank_b(gain_b_at_b)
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

  always @(posedge wake_a or posedge wake_b)
    wake_time = $realtime;

  // one burst on a listening receiver, from rest. it starts just after a decision
  // of the band's own test, the worst clock phase.
  string wake;
  real latency_us;
  real vin_a_mv, vin_b_mv;

  task automatic burst(input bit band_a, input real amplitude, input real frequency,
                       input real detune, input real limit_us);
    real start;

    rxen = 1'b0;
    source_amplitude = 0.0;
    source_frequency = frequency;
    tank_detune = detune;
    repeat (2) @(posedge clk);
    #1000 rxen = 1'b1;
    repeat (3) @(posedge clk);
    do
      @(posedge model.ck);
    while (model.phase != band_a);
    #(BURST_DELAY_NS);

    source_amplitude = amplitude;
    start = $realtime;
    #1;
    vin_a_mv = model.tank_a * 1.0e3;
    vin_b_mv = model.tank_b * 1.0e3;
    while (!wake_a && !wake_b && $realtime - start < limit_us * 1.0e3)
      #100;

    if (wake_a && wake_b)
      wake = "both";
    else if (wake_a)
      wake = "a";
    else if (wake_b)
      wake = "b";
    else
      wake = "none";
    latency_us = -1.0;
    if (wake != "none" && wake_time < start)
      wake = {wake, "_before_burst"};
    else if (wake != "none" && wake_time - start <= limit_us * 1.0e3)
      latency_us = (wake_time - start) * 1.0e-3;
    else
      wake = "none";
    source_amplitude = 0.0;
  endtask

  function automatic string band_name(input bit band_a);
    if (band_a)
      return "a";
    return "b";
  endfunction

  // negative for no wake
  function automatic string latency_text(input real value);
    if (value < 0.0)
      return "none";
    return $sformatf("%.2f", value);
  endfunction

  // latency against amplitude
  task automatic latency_sweep;
    int lowest [2];
    real at_100 [2];
    int wrong [2];
    string latency [2];
    bit wrong_wake [2];

    $fdisplay(csv, "vin_mv,latency_a_us,latency_b_us,wrong_wake_a,wrong_wake_b");
    lowest = '{-1, -1};
    at_100 = '{-1.0, -1.0};
    wrong = '{0, 0};
    for (int amplitude_mv = 40; amplitude_mv <= 200; amplitude_mv += 10) begin
      for (int band = 0; band < 2; band++) begin
        if (band == 0)
          burst(1'b1, amplitude_mv * 1.0e-3 / gain_a_at_a, F_A, 1.0, 60.0);
        else
          burst(1'b0, amplitude_mv * 1.0e-3 / gain_b_at_b, F_B, 1.0, 60.0);
        wrong_wake[band] = wake != "none" && wake != band_name(band == 0);
        latency[band] = latency_text(latency_us);
        if (wrong_wake[band]) begin
          latency[band] = "none";
          wrong[band]++;
        end else if (wake != "none") begin
          if (lowest[band] < 0)
            lowest[band] = amplitude_mv;
          if (amplitude_mv == 100)
            at_100[band] = latency_us;
        end
      end
      $fdisplay(csv, "%0d,%s,%s,%0d,%0d", amplitude_mv, latency[0], latency[1], wrong_wake[0],
                wrong_wake[1]);
    end
    for (int band = 0; band < 2; band++) begin
      latency[band] = "no wake at 100 mV";
      if (at_100[band] >= 0.0)
        latency[band] = $sformatf("%.2f us at 100 mV", at_100[band]);
      if (lowest[band] < 0)
        $display("latency %s: %s, no wake within 60 us from 40 to 200 mV, wrong wakes %0d",
                 band_name(band == 0), latency[band], wrong[band]);
      else
        $display("latency %s: %s, lowest amplitude waking within 60 us %0d mV, wrong wakes %0d",
                 band_name(band == 0), latency[band], lowest[band], wrong[band]);
    end
  endtask

  // tone frequency
  task automatic tone_sweep;
    string ranges [2];
    string last;
    int first_mhz;
    bit band_a;
    real amplitude;

    $fdisplay(csv, "reference_band,frequency_mhz,vin_a_mv,vin_b_mv,wake,latency_us");
    for (int band = 0; band < 2; band++) begin
      band_a = band == 0;
      amplitude = band_a ? 0.1 / gain_a_at_a : 0.1 / gain_b_at_b;
      ranges[0] = "";
      ranges[1] = "";
      last = "none";
      first_mhz = 0;
      for (int frequency_mhz = 300; frequency_mhz <= 1210; frequency_mhz += 10) begin
        if (frequency_mhz <= 1200) begin
          burst(band_a, amplitude, frequency_mhz * 1.0e6, 1.0, 30.0);
          $fdisplay(csv, "%s,%0d,%.2f,%.2f,%s,%s", band_name(band_a), frequency_mhz, vin_a_mv,
                    vin_b_mv, wake, latency_text(latency_us));
        end else
          wake = "end";
        if (wake != last) begin
          if (last == "a" || last == "b")
            ranges[last == "b"] = {ranges[last == "b"], $sformatf(" %0d-%0d", first_mhz,
                                   frequency_mhz - 10)};
          last = wake;
          first_mhz = frequency_mhz;
        end
      end
      for (int i = 0; i < 2; i++)
        if (ranges[i] == "")
          ranges[i] = " no";
      $display("tone at the source for 100 mV on tank %s at its centre: wake_a at%s MHz, wake_b at%s MHz",
               band_name(band_a), ranges[0], ranges[1]);
    end
  endtask

  // both tanks detuned
  task automatic detune_sweep;
    int right;
    real slowest;
    bit band_a;

    $fdisplay(csv, "band,detune_percent,vin_a_mv,vin_b_mv,wake,latency_us");
    for (int band = 0; band < 2; band++) begin
      band_a = band == 0;
      right = 0;
      slowest = 0.0;
      for (int percent = -3; percent <= 3; percent++) begin
        if (band_a)
          burst(1'b1, 0.1 / gain_a_at_a, F_A, 1.0 + percent / 100.0, 60.0);
        else
          burst(1'b0, 0.1 / gain_b_at_b, F_B, 1.0 + percent / 100.0, 60.0);
        $fdisplay(csv, "%s,%0d,%.2f,%.2f,%s,%s", band_name(band_a), percent, vin_a_mv, vin_b_mv,
                  wake, latency_text(latency_us));
        if (wake == band_name(band_a)) begin
          right++;
          if (latency_us > slowest)
            slowest = latency_us;
        end
      end
      $display("detune %s: right wake at %0d of 7 points from -3 to +3 %%, slowest %.2f us",
               band_name(band_a), right, slowest);
    end
  endtask

  initial begin
    if (!$value$plusargs("sweep=%s", sweep))
      $fatal(1, "give +sweep=latency, tone or detune");
    if ($value$plusargs("csv=%s", csv_name)) begin
      csv = $fopen(csv_name, "w");
      if (csv == 0)
        $fatal(1, "cannot write %s", csv_name);
    end
    #0;

    if (sweep == "latency")
      latency_sweep();
    else if (sweep == "tone")
      tone_sweep();
    else if (sweep == "detune")
      detune_sweep();
    else
      $fatal(1, "unknown sweep %s", sweep);

    if (csv != 1)
      $fclose(csv);
    $finish(0);
  end

endmodule
