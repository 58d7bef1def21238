module model_tb;

  parameter real K1 = 10.0;
  parameter real K3 = -100.0;
  parameter real ZOUT_RE = 70.0;
  parameter real ZOUT_IM = 0.0;
  parameter real NF_DB = 1.0;
  parameter integer SEED = 1;

  // two tones 20 MHz apart about 1.5 GHz, and one weak probe tone for the linear gain
  parameter real TONE_DBM = -20.0;
  parameter real PROBE_DBM = -40.0;

  localparam real PI = 3.141592653589793;
  localparam real F0 = 1.5e9;
  localparam real F1 = 1.49e9;
  localparam real F2 = 1.51e9;
  localparam real STEP_NS = 0.01;

  // every tone and product makes a whole number of periods in the window
  localparam real WINDOW_NS = 100.0;

  real rfin_application = 0.0;
  real rfin_port = 0.0;
  real rfout_application;
  real rfout_port;
  real atb_application;
  real atb_port;
  real idle = 0.0;
  real vref = 0.175;
  logic test_en;
  logic clk = 1'b0;
  logic pass_application, fail_application, pass_port, fail_port;

  suntap_rn #(
      .K1(K1), .K3(K3), .ZOUT_RE(ZOUT_RE), .ZOUT_IM(ZOUT_IM), .PORT_OHM(0.0), .NF_DB(NF_DB), .SEED(SEED)
  ) application (
      .rfin(rfin_application), .tone(idle), .rfout(rfout_application), .test_en(test_en), .clk(clk),
      .vref(vref), .atb(atb_application), .pass(pass_application), .fail(fail_application)
  );

  suntap_rn #(
      .K1(K1), .K3(K3), .ZOUT_RE(ZOUT_RE), .ZOUT_IM(ZOUT_IM), .PORT_OHM(50.0), .NF_DB(NF_DB), .SEED(SEED + 1)
  ) port (
      .rfin(rfin_port), .tone(idle), .rfout(rfout_port), .test_en(test_en), .clk(clk),
      .vref(vref), .atb(atb_port), .pass(pass_port), .fail(fail_port)
  );

  function automatic real amplitude_of(input real dbm);
    return $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real dbm_of(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / 100.0 / 1.0e-3);
  endfunction

  // dft sums at the fundamentals and both third-order products
  real c_f1, s_f1, c_f2, s_f2, c_low, s_low, c_high, s_high;
  real c_app, s_app, c_port, s_port;
  real t, a, probe, samples;
  real fundamental, im3, gain, s21, intercept;
  integer n;

  initial begin
    test_en = 1'b0;
    a = amplitude_of(TONE_DBM);
    probe = amplitude_of(PROBE_DBM);

    // two tones into the application load
    c_f1 = 0.0; s_f1 = 0.0; c_f2 = 0.0; s_f2 = 0.0;
    c_low = 0.0; s_low = 0.0; c_high = 0.0; s_high = 0.0;
    samples = WINDOW_NS / STEP_NS;
    for (n = 0; n < samples; n = n + 1) begin
      t = $realtime * 1.0e-9;
      rfin_application = a * ($cos(2.0 * PI * F1 * t) + $cos(2.0 * PI * F2 * t));
      #(STEP_NS / 2.0);
      c_f1 = c_f1 + rfout_application * $cos(2.0 * PI * F1 * t);
      s_f1 = s_f1 + rfout_application * $sin(2.0 * PI * F1 * t);
      c_f2 = c_f2 + rfout_application * $cos(2.0 * PI * F2 * t);
      s_f2 = s_f2 + rfout_application * $sin(2.0 * PI * F2 * t);
      c_low = c_low + rfout_application * $cos(2.0 * PI * (2.0 * F1 - F2) * t);
      s_low = s_low + rfout_application * $sin(2.0 * PI * (2.0 * F1 - F2) * t);
      c_high = c_high + rfout_application * $cos(2.0 * PI * (2.0 * F2 - F1) * t);
      s_high = s_high + rfout_application * $sin(2.0 * PI * (2.0 * F2 - F1) * t);
      #(STEP_NS / 2.0);
    end
    rfin_application = 0.0;
    fundamental = ($sqrt(c_f1 ** 2 + s_f1 ** 2) + $sqrt(c_f2 ** 2 + s_f2 ** 2)) / samples;
    im3 = ($sqrt(c_low ** 2 + s_low ** 2) + $sqrt(c_high ** 2 + s_high ** 2)) / samples;

    // one probe tone into both loads
    c_app = 0.0; s_app = 0.0; c_port = 0.0; s_port = 0.0;
    for (n = 0; n < samples; n = n + 1) begin
      t = $realtime * 1.0e-9;
      rfin_application = probe * $cos(2.0 * PI * F0 * t);
      rfin_port = rfin_application;
      #(STEP_NS / 2.0);
      c_app = c_app + rfout_application * $cos(2.0 * PI * F0 * t);
      s_app = s_app + rfout_application * $sin(2.0 * PI * F0 * t);
      c_port = c_port + rfout_port * $cos(2.0 * PI * F0 * t);
      s_port = s_port + rfout_port * $sin(2.0 * PI * F0 * t);
      #(STEP_NS / 2.0);
    end
    gain = 2.0 * $sqrt(c_app ** 2 + s_app ** 2) / samples / probe;
    s21 = 2.0 * $sqrt(c_port ** 2 + s_port ** 2) / samples / probe;

    // intercept of the linear line and the cubic im3 line, referred to the input
    intercept = $sqrt(a ** 3 * gain / im3);

    $display("iip3_dbm = %.6f", dbm_of(intercept));
    $display("vip3_dbm = %.6f", dbm_of(application.V_IP3));
    $display("gain_db = %.6f", 20.0 * $log10(gain));
    $display("s21_db = %.6f", 20.0 * $log10(s21));
    $display("tone_gain_db = %.6f", 20.0 * $log10(fundamental / a));
    $finish;
  end

endmodule
