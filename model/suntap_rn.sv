// real-number model of the SUNTAP macro for the chip's simulations
// rfin and tone are incident waves (half the EMF of a 50 ohm generator), rfout and atb are node voltages.
// Times are in ns: the sources carry no timescale, the command file gives +timescale+1ns/1ps.
module suntap_rn #(
    // core in the application load, from a transistor power sweep and an AC run at one corner
    parameter real K1 = 14.0,
    parameter real K3 = -150.0,
    parameter real ZOUT_RE = 70.0,
    parameter real ZOUT_IM = 0.0,
    parameter real PORT_OHM = 0.0,

    // input-referred noise, from .noise
    parameter real NF_DB = 1.2,
    parameter real NOISE_BW_HZ = 50.0e6,
    parameter integer SEED = 1,

    // self-test path
    parameter real ATTEN_DB = 20.2,
    parameter real FEEDTHROUGH_DB = -35.0,
    parameter real DET_BASE_V = 0.82,
    parameter real DET_GAIN = 5.0,
    parameter real DET_TAU_NS = 7.0,
    parameter real DET_STEP_NS = 0.01,
    parameter real THRESHOLD_RATIO = 0.1,
    parameter real CMP_OFFSET_V = 0.0,
    parameter real CMP_DELAY_NS = 0.5,

    parameter real F0_HZ = 1.5e9
) (
    input  real  rfin,
    input  real  tone,
    output real  rfout,
    input  logic test_en,
    input  logic clk,
    input  real  vref,
    output real  atb,
    output logic pass,
    output logic fail
);

  localparam real PI = 3.141592653589793;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real SOURCE_OHM = 50.0;

  // norton source: y = k1 x + k3 x^3 in the application load, divided by |zout|
  localparam real ZOUT_MAG = $sqrt(ZOUT_RE ** 2 + ZOUT_IM ** 2);
  localparam real GM1 = K1 / ZOUT_MAG;
  localparam real GM3 = K3 / ZOUT_MAG;
  localparam real V_IP3 = 2.0 * $sqrt(K1 / (3.0 * ((K3 < 0.0) ? -K3 : K3)));

  // load: zout alone, or zout in parallel with a port
  localparam real ZLOAD_MAG = (PORT_OHM > 0.0) ?
      PORT_OHM * ZOUT_MAG / $sqrt((ZOUT_RE + PORT_OHM) ** 2 + ZOUT_IM ** 2) : ZOUT_MAG;

  // added noise as an incident wave: (F - 1) k T0 Rs per hertz, over NOISE_BW_HZ about the carrier
  localparam real NOISE_DENSITY = (10.0 ** (NF_DB / 10.0) - 1.0) * BOLTZMANN * 290.0 * SOURCE_OHM;
  localparam real NOISE_SIGMA = $sqrt(NOISE_DENSITY * NOISE_BW_HZ);
  localparam real NOISE_HOLD_NS = 1.0e9 / NOISE_BW_HZ;

  localparam real TONE_GAIN = 10.0 ** (-ATTEN_DB / 20.0);
  localparam real FEEDTHROUGH = 10.0 ** (FEEDTHROUGH_DB / 20.0);

  logic inj_en;
  logic sample;
  logic cmp_clk;
  logic det_en;
  logic comp;

  // cleared to give a part with its cascode bias removed
  logic cascode_on;
  assign cascode_on = 1'b1;

  // noise quadratures, new every 1/NOISE_BW_HZ
  real noise_i = 0.0;
  real noise_q = 0.0;
  integer noise_seed = SEED;

  always begin
    noise_i = NOISE_SIGMA * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    noise_q = NOISE_SIGMA * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    #(NOISE_HOLD_NS);
  end

  // core
  real x;
  real phase;
  real current;

  always @* begin
    phase = 2.0 * PI * F0_HZ * $realtime * 1.0e-9;
    x = rfin + noise_i * $cos(phase) - noise_q * $sin(phase);
    if (inj_en === 1'b1)
      x = x + TONE_GAIN * tone;
    current = GM1 * x + GM3 * x ** 3;
    if (cascode_on !== 1'b1)
      current = FEEDTHROUGH * current;
    rfout = current * ZLOAD_MAG;
  end

  // square-law detector: its output falls by DET_GAIN times the squared rfout amplitude
  real detbuf = 0.0;
  real det_target;

  always begin
    if (det_en === 1'b1) begin
      det_target = DET_BASE_V - DET_GAIN * 2.0 * rfout ** 2;
      detbuf = detbuf + (det_target - detbuf) * (1.0 - $exp(-DET_STEP_NS / DET_TAU_NS));
      #(DET_STEP_NS);
    end else begin
      detbuf = 0.0;
      @(det_en);
    end
  end

  assign atb = (det_en === 1'b1) ? detbuf : 0.0;

  // baseline hold: tracks detbuf while sample is high, then drops by the threshold
  real hold = 0.0;

  always @(detbuf or sample)
    if (sample === 1'b1)
      hold = detbuf;

  always @(negedge sample)
    hold = detbuf - THRESHOLD_RATIO * vref;

  // comparator: comp high means detbuf below hold
  always @(posedge cmp_clk)
    comp <= #(CMP_DELAY_NS) (detbuf + CMP_OFFSET_V < hold);

  seq sequencer (
      .clk(clk),
      .test_en(test_en),
      .comp(comp),
      .inj_en(inj_en),
      .sample(sample),
      .cmp_clk(cmp_clk),
      .det_en(det_en),
      .pass(pass),
      .fail(fail)
  );

endmodule
