`timescale 1ns / 1ps

module thresholds;

  localparam int VCM_COUNT = 5;
  localparam int CALIBRATION = 1;

  int vcm_mv [VCM_COUNT] = '{0, 100, 200, 300, 450};

  string csv_name;
  int csv = 1;

  logic ck = 1'b0;
  real ina = 0.0;
  real inb = 0.0;
  logic [4:0] dac_a = 5'd0;
  logic [4:0] dac_b = 5'd0;
  logic outa, outb, dec;

  comparator #(.NOISE(1'b0)) comparator (
    .ck(ck),
    .ina(ina),
    .inb(inb),
    .dac_a(dac_a),
    .dac_b(dac_b),
    .outa(outa),
    .outb(outb),
    .dec(dec)
  );

  // one decision at 100 kHz
  task automatic decide(input real vcm, input real difference, output bit a_wins);
    ina = vcm + difference / 2.0;
    inb = vcm - difference / 2.0;
    #5000 ck = 1'b1;
    #1000 a_wins = outa;
    #4000 ck = 1'b0;
  endtask

  // bisection over 200 mV either way
  task automatic search(input real vcm, output real threshold);
    real low, high;
    bit a_wins;
    low = -0.2;
    high = 0.2;
    repeat (32) begin
      decide(vcm, (low + high) / 2.0, a_wins);
      if (a_wins)
        high = (low + high) / 2.0;
      else
        low = (low + high) / 2.0;
    end
    threshold = (low + high) / 2.0;
  endtask

  real found [2][VCM_COUNT];
  real code_8 [2][VCM_COUNT];

  initial begin
    if ($value$plusargs("csv=%s", csv_name)) begin
      csv = $fopen(csv_name, "w");
      if (csv == 0)
        $fatal(1, "cannot write %s", csv_name);
    end

    // the first two columns repeat those at the calibration common mode, 0.1 V
    $fwrite(csv, "code,threshold_a_mv,threshold_b_mv");
    for (int test = 0; test < 2; test++)
      for (int i = 0; i < VCM_COUNT; i++)
        $fwrite(csv, ",threshold_%s_vcm_%0d_mv", test == 0 ? "a" : "b", vcm_mv[i]);
    $fwrite(csv, "\n");

    for (int code = 0; code < 32; code++) begin
      for (int test = 0; test < 2; test++) begin
        dac_a = test == 0 ? code : 0;
        dac_b = test == 0 ? 0 : code;
        for (int i = 0; i < VCM_COUNT; i++)
          search(vcm_mv[i] * 1.0e-3, found[test][i]);
      end
      $fwrite(csv, "%0d,%.4f,%.4f", code, found[0][CALIBRATION] * 1.0e3,
              found[1][CALIBRATION] * 1.0e3);
      for (int test = 0; test < 2; test++)
        for (int i = 0; i < VCM_COUNT; i++)
          $fwrite(csv, ",%.4f", found[test][i] * 1.0e3);
      $fwrite(csv, "\n");
      if (code == 8)
        for (int test = 0; test < 2; test++)
          for (int i = 0; i < VCM_COUNT; i++)
            code_8[test][i] = found[test][i];
    end
    if (csv != 1)
      $fclose(csv);

    $display("threshold at code 8, a test: %+.2f mV at 0 V to %+.2f mV at 0.45 V of common mode",
             code_8[0][0] * 1.0e3, code_8[0][VCM_COUNT - 1] * 1.0e3);
    $display("threshold at code 8, b test: %+.2f mV at 0 V to %+.2f mV at 0.45 V of common mode",
             code_8[1][0] * 1.0e3, code_8[1][VCM_COUNT - 1] * 1.0e3);
    $finish(0);
  end

endmodule
