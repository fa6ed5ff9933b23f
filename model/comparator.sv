`timescale 1ns / 1ps

module comparator #(
  parameter bit NOISE = 1'b1,
  parameter int SEED = 1,
  parameter real DELAY_NS = 50.0
) (
  input  logic       ck,
  input  real        ina,
  input  real        inb,
  input  logic [4:0] dac_a,
  input  logic [4:0] dac_b,
  output logic       outa,
  output logic       outb,
  output logic       dec
);

  parameter_file parameters();

  real offset [3], step_a [3], step_b [3];
  real sigma;
  int seed = SEED;

  real difference, common_mode, noise;
  logic a_wins;

  // linear in common mode, flat outside 0 to 0.45 V
  function automatic real interpolate(input real vcm, input real at_0, input real at_200,
                                      input real at_450);
    if (vcm <= 0.0)
      return at_0;
    if (vcm <= 0.2)
      return at_0 + (at_200 - at_0) * vcm / 0.2;
    if (vcm <= 0.45)
      return at_200 + (at_450 - at_200) * (vcm - 0.2) / 0.25;
    return at_450;
  endfunction

  // difference at which INA wins, for the dac codes of either test
  function automatic real threshold(input real vcm, input int code_a, input int code_b);
    return interpolate(vcm, offset[0], offset[1], offset[2])
         + interpolate(vcm, step_a[0], step_a[1], step_a[2]) * code_a
         - interpolate(vcm, step_b[0], step_b[1], step_b[2]) * code_b;
  endfunction

  initial begin
    offset[0] = parameters.value("cmp_offset_0_mv") * 1.0e-3;
    offset[1] = parameters.value("cmp_offset_200_mv") * 1.0e-3;
    offset[2] = parameters.value("cmp_offset_450_mv") * 1.0e-3;
    step_a[0] = parameters.value("cmp_step_a_0_mv") * 1.0e-3;
    step_a[1] = parameters.value("cmp_step_a_200_mv") * 1.0e-3;
    step_a[2] = parameters.value("cmp_step_a_450_mv") * 1.0e-3;
    step_b[0] = parameters.value("cmp_step_b_0_mv") * 1.0e-3;
    step_b[1] = parameters.value("cmp_step_b_200_mv") * 1.0e-3;
    step_b[2] = parameters.value("cmp_step_b_450_mv") * 1.0e-3;
    if (parameters.value("rect_noise_uv") < 0.0 || parameters.value("cmp_noise_uv") < 0.0)
      $fatal(1, "noise parameters must not be negative");
    sigma = $sqrt(parameters.value("rect_noise_uv") ** 2 + parameters.value("cmp_noise_uv") ** 2)
          * 1.0e-6;
    outa = 1'b0;
    outb = 1'b0;
    dec = 1'b0;
  end

  // decision on the rising edge
  always @(posedge ck) begin
    difference = ina - inb;
    common_mode = (ina + inb) / 2.0;
    noise = NOISE ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    a_wins = difference + noise > threshold(common_mode, dac_a, dac_b);
    outa <= #(DELAY_NS) a_wins;
    outb <= #(DELAY_NS) !a_wins;
    dec <= #(DELAY_NS) a_wins;
  end

  // flags reset low, dec held by its latch
  always @(negedge ck) begin
    outa <= 1'b0;
    outb <= 1'b0;
  end

endmodule
