`timescale 1ns / 1ps

module rectifier #(
  parameter real STEP_NS = 10.0
) (
  input  logic rxen,
  input  real  envelope,
  output real  out
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  parameter_file parameters();

  real stages, ideality, coupling, efficiency;
  real tau_60_ns, tau_140_ns, alpha;
  real idle;
  real thermal;
  real rise;
  real held_envelope, target, keep;

  // bessel i0 by its series
  function automatic real bessel_i0(input real x);
    real term, sum;
    int k;
    term = 1.0;
    sum = 1.0;
    k = 0;
    while (term > 1.0e-16 * sum && k < 1000) begin
      k++;
      term = term * (x * x / 4.0) / (k * k);
      sum = sum + term;
    end
    return sum;
  endfunction

  // detector law, scaled by the share of the rectified current that the wells' own
  // junction current leaves to the output
  function automatic real steady_rise(input real v);
    real slope;
    slope = ideality * thermal;
    return efficiency * 2.0 * stages * slope * $ln(bessel_i0(coupling * v / slope));
  endfunction

  // time constant, amplitude clamped to 40 to 200 mV
  function automatic real time_constant(input real v);
    real held;
    held = v < 0.04 ? 0.04 : v > 0.2 ? 0.2 : v;
    return tau_60_ns * (held / 0.06) ** alpha;
  endfunction

  initial begin
    stages = parameters.value("rect_stages");
    ideality = parameters.value("rect_ideality");
    coupling = parameters.value("rect_coupling");
    efficiency = parameters.value("rect_efficiency");
    tau_60_ns = parameters.value("rect_tau_60_us") * 1.0e3;
    tau_140_ns = parameters.value("rect_tau_140_us") * 1.0e3;
    idle = parameters.value("rect_idle_mv") * 1.0e-3;
    thermal = BOLTZMANN * (parameters.value("temp_c") + 273.15) / CHARGE;
    if (stages <= 0.0 || ideality <= 0.0 || coupling <= 0.0 || efficiency <= 0.0 || tau_60_ns <= 0.0 || tau_140_ns <= 0.0)
      $fatal(1, "rectifier parameters must be positive");
    alpha = $ln(tau_140_ns / tau_60_ns) / $ln(140.0 / 60.0);

    rise = 0.0;
    out = idle;
    held_envelope = -1.0;

    // exact first-order step
    // the rxen shunts are not modelled. with rxen low the rise is cleared, so every
    // enable starts from rest, at idle and not at vss
    forever begin
      #(STEP_NS);
      if (rxen !== 1'b1)
        rise = 0.0;
      else begin
        if (envelope != held_envelope) begin
          held_envelope = envelope;
          target = steady_rise(envelope);
          keep = $exp(-STEP_NS / time_constant(envelope));
        end
        rise = target + (rise - target) * keep;
      end
      out = idle + rise;
    end
  end

endmodule
