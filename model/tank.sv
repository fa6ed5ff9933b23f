`timescale 1ns / 1ps

module tank (
  input  real amplitude,
  input  real frequency,
  input  real detune,
  output real tank_a,
  output real tank_b
);

  localparam real PI = 3.14159265358979;
  localparam real SOURCE_OHM = 50.0;
  localparam real LOAD_F = 0.98e-12;

  localparam real L_A = 12.0e-9;
  localparam real Q_A = 9.5;
  localparam real F_A = 433.0e6;
  localparam real L_B = 6.0e-9;
  localparam real Q_B = 10.6;
  localparam real F_B = 915.0e6;

  // loss for each q, capacitance trimmed against the rectifier and clamp load
  localparam real R_A = Q_A * 2.0 * PI * F_A * L_A;
  localparam real R_B = Q_B * 2.0 * PI * F_B * L_B;
  localparam real TRIM_A = 1.0 / ((2.0 * PI * F_A) ** 2 * L_A) - LOAD_F;
  localparam real TRIM_B = 1.0 / ((2.0 * PI * F_B) ** 2 * L_B) - LOAD_F;

  wire real c_a, c_b;
  wire real omega;
  wire real z_a_re, z_a_im, z_b_re, z_b_im;
  wire real total_re, total_im;
  wire real current;

  // parallel rlc impedance, real and imaginary parts
  function automatic real z_re(input real r, input real l, input real c, input real w);
    real g, b;
    if (w <= 0.0)
      return 0.0;
    g = 1.0 / r;
    b = w * c - 1.0 / (w * l);
    return g / (g * g + b * b);
  endfunction

  function automatic real z_im(input real r, input real l, input real c, input real w);
    real g, b;
    if (w <= 0.0)
      return 0.0;
    g = 1.0 / r;
    b = w * c - 1.0 / (w * l);
    return -b / (g * g + b * b);
  endfunction

  // detune scales both resonances, so the node capacitance goes as its inverse square
  assign c_a = (TRIM_A + LOAD_F) / (detune * detune);
  assign c_b = (TRIM_B + LOAD_F) / (detune * detune);

  assign omega = 2.0 * PI * frequency;
  assign z_a_re = z_re(R_A, L_A, c_a, omega);
  assign z_a_im = z_im(R_A, L_A, c_a, omega);
  assign z_b_re = z_re(R_B, L_B, c_b, omega);
  assign z_b_im = z_im(R_B, L_B, c_b, omega);

  // floating source through 50 ohm across both tanks in series
  assign total_re = SOURCE_OHM + z_a_re + z_b_re;
  assign total_im = z_a_im + z_b_im;
  assign current = amplitude / $sqrt(total_re * total_re + total_im * total_im);
  assign tank_a = current * $sqrt(z_a_re * z_a_re + z_a_im * z_a_im);
  assign tank_b = current * $sqrt(z_b_re * z_b_re + z_b_im * z_b_im);

endmodule
