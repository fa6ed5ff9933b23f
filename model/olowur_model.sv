`timescale 1ns / 1ps

module olowur_model #(
  parameter bit NOISE = 1'b1,
  parameter int SEED = 1,
  parameter real STEP_NS = 10.0
) (
  input  real        source_amplitude,
  input  real        source_frequency,
  input  real        tank_detune,
  input  logic       CLK,
  input  logic       RXEN,
  input  logic       TEST,
  input  logic [4:0] CODE_A,
  input  logic [4:0] CODE_B,
  input  real        FORCE_A,
  input  real        FORCE_B,
  output logic       WAKE_A,
  output logic       WAKE_B,
  output logic       TRIM_OUT
);

  real tank_a, tank_b;
  real rect_a, rect_b;
  real ina, inb;

  logic ck, phase, dphase, enable, rxs, ckseq;
  logic [4:0] search;
  logic [4:0] dac_a, dac_b;
  logic outa, outb, dec;

  tank tanks (
    .amplitude(source_amplitude),
    .frequency(source_frequency),
    .detune(tank_detune),
    .tank_a(tank_a),
    .tank_b(tank_b)
  );

  rectifier #(.STEP_NS(STEP_NS)) rectifier_a (
    .rxen(RXEN),
    .envelope(tank_a),
    .out(rect_a)
  );

  rectifier #(.STEP_NS(STEP_NS)) rectifier_b (
    .rxen(RXEN),
    .envelope(tank_b),
    .out(rect_b)
  );

  // input mux, sampled by the comparator at the rising edge
  always @* begin
    ina = TEST ? FORCE_A : rect_a;
    inb = TEST ? FORCE_B : rect_b;
  end

  phase_divider divider (
    .clk(CLK),
    .rxen(RXEN),
    .test(TEST),
    .ck(ck),
    .phase(phase),
    .dphase(dphase),
    .enable(enable),
    .rxs(rxs),
    .ckseq(ckseq)
  );

  code_select codes (
    .phase(phase),
    .test(TEST),
    .search(search),
    .code_a(CODE_A),
    .code_b(CODE_B),
    .dac_a(dac_a),
    .dac_b(dac_b)
  );

  comparator #(.NOISE(NOISE), .SEED(SEED)) comparator (
    .ck(ck),
    .ina(ina),
    .inb(inb),
    .dac_a(dac_a),
    .dac_b(dac_b),
    .outa(outa),
    .outb(outb),
    .dec(dec)
  );

  wake_latch latches (
    .ck(ck),
    .phase(phase),
    .enable(enable),
    .rxen(RXEN),
    .outa(outa),
    .outb(outb),
    .wake_a(WAKE_A),
    .wake_b(WAKE_B)
  );

  // the simulation wrapper gives the sequencer its power-up reset edge
  olowur_trim_cosim sequencer (
    .clk(ckseq),
    .rst_n(TEST),
    .dec(dec),
    .dphase(dphase),
    .code(search),
    .trim_out(TRIM_OUT)
  );

endmodule
