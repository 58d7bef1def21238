module model_tb;

  parameter real K1 = 10.0;
  parameter real K3 = -100.0;
  parameter real ZOUT_RE = 70.0;
  parameter real ZOUT_IM = 0.0;
  parameter real NF_DB = 1.0;
  parameter integer SEED = 1;

  // two tones 20 MHz apart about 1.5 GHz for the intercept, one weak probe tone for the linear gain
  parameter real TONE_DBM = -20.0;
  parameter real PROBE_DBM = -40.0;

  // with SWEEP set, the single-tone gain and two-tone products from FROM_DBM to TO_DBM, and P1dB
  parameter integer SWEEP = 0;
  parameter real FROM_DBM = -40.0;
  parameter real TO_DBM = 0.0;
  parameter real STEP_DB = 1.0;

  localparam real PI = 3.141592653589793;
  localparam real F0 = 1.5e9;
  localparam real F1 = 1.49e9;
  localparam real F2 = 1.51e9;
  localparam real STEP_NS = 0.01;

  // every tone and product makes a whole number of periods in the window
  localparam real WINDOW_NS = 100.0;

  real rfin = 0.0;
  real rfout_application;
  real rfout_port;
  real atb_application;
  real atb_port;
  real idle = 0.0;
  real vref = 0.175;
  logic test_en = 1'b0;
  logic clk = 1'b0;
  logic pass_application, fail_application, pass_port, fail_port;

  suntap_rn #(
      .K1(K1), .K3(K3), .ZOUT_RE(ZOUT_RE), .ZOUT_IM(ZOUT_IM), .PORT_OHM(0.0), .NF_DB(NF_DB), .SEED(SEED)
  ) application (
      .rfin(rfin), .tone(idle), .rfout(rfout_application), .test_en(test_en), .clk(clk),
      .vref(vref), .atb(atb_application), .pass(pass_application), .fail(fail_application)
  );

  suntap_rn #(
      .K1(K1), .K3(K3), .ZOUT_RE(ZOUT_RE), .ZOUT_IM(ZOUT_IM), .PORT_OHM(50.0), .NF_DB(NF_DB), .SEED(SEED + 1)
  ) port (
      .rfin(rfin), .tone(idle), .rfout(rfout_port), .test_en(test_en), .clk(clk),
      .vref(vref), .atb(atb_port), .pass(pass_port), .fail(fail_port)
  );

  function automatic real amplitude_of(input real dbm);
    return $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real dbm_of(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / 100.0 / 1.0e-3);
  endfunction

  // one window of a single tone at f0 or two tones at f1 and f2 into both loads; output amplitudes by dft
  task automatic run_window(input real a, input integer tones, output real application_out, output real port_out,
                            output real im3);
    real t, c1, s1, c2, s2, c3, s3, c4, s4, c5, s5, samples;
    integer n;
    c1 = 0.0; s1 = 0.0; c2 = 0.0; s2 = 0.0; c3 = 0.0; s3 = 0.0; c4 = 0.0; s4 = 0.0; c5 = 0.0; s5 = 0.0;
    samples = WINDOW_NS / STEP_NS;
    for (n = 0; n < samples; n = n + 1) begin
      t = $realtime * 1.0e-9;
      if (tones == 1)
        rfin = a * $cos(2.0 * PI * F0 * t);
      else
        rfin = a * ($cos(2.0 * PI * F1 * t) + $cos(2.0 * PI * F2 * t));
      #(STEP_NS / 2.0);
      if (tones == 1) begin
        c1 = c1 + rfout_application * $cos(2.0 * PI * F0 * t);
        s1 = s1 + rfout_application * $sin(2.0 * PI * F0 * t);
        c5 = c5 + rfout_port * $cos(2.0 * PI * F0 * t);
        s5 = s5 + rfout_port * $sin(2.0 * PI * F0 * t);
      end else begin
        c1 = c1 + rfout_application * $cos(2.0 * PI * F1 * t);
        s1 = s1 + rfout_application * $sin(2.0 * PI * F1 * t);
        c2 = c2 + rfout_application * $cos(2.0 * PI * F2 * t);
        s2 = s2 + rfout_application * $sin(2.0 * PI * F2 * t);
        c3 = c3 + rfout_application * $cos(2.0 * PI * (2.0 * F1 - F2) * t);
        s3 = s3 + rfout_application * $sin(2.0 * PI * (2.0 * F1 - F2) * t);
        c4 = c4 + rfout_application * $cos(2.0 * PI * (2.0 * F2 - F1) * t);
        s4 = s4 + rfout_application * $sin(2.0 * PI * (2.0 * F2 - F1) * t);
      end
      #(STEP_NS / 2.0);
    end
    rfin = 0.0;
    if (tones == 1) begin
      application_out = 2.0 * $sqrt(c1 ** 2 + s1 ** 2) / samples;
      port_out = 2.0 * $sqrt(c5 ** 2 + s5 ** 2) / samples;
      im3 = 0.0;
    end else begin
      application_out = ($sqrt(c1 ** 2 + s1 ** 2) + $sqrt(c2 ** 2 + s2 ** 2)) / samples;
      port_out = 0.0;
      im3 = ($sqrt(c3 ** 2 + s3 ** 2) + $sqrt(c4 ** 2 + s4 ** 2)) / samples;
    end
  endtask

  real a, probe, single, through, fundamental, im3, unused;
  real gain, s21, intercept;
  real level, gain_db, linear_db, previous_db, previous_level, p1db;
  logic found;

  initial begin
    a = amplitude_of(TONE_DBM);
    probe = amplitude_of(PROBE_DBM);

    // linear gain into both loads, then the intercept of the linear line and the cubic im3 line
    run_window(probe, 1, single, through, unused);
    gain = single / probe;
    s21 = through / probe;
    run_window(a, 2, fundamental, unused, im3);
    intercept = $sqrt(a ** 3 * gain / im3);

    $display("iip3_dbm = %.6f", dbm_of(intercept));
    $display("vip3_dbm = %.6f", dbm_of(application.V_IP3));
    $display("gain_db = %.6f", 20.0 * $log10(gain));
    $display("s21_db = %.6f", 20.0 * $log10(s21));

    // the weakest level of the sweep is the linear reference of P1dB
    if (SWEEP != 0) begin
      found = 1'b0;
      p1db = 0.0;
      previous_db = 0.0;
      previous_level = 0.0;
      run_window(amplitude_of(FROM_DBM), 1, single, through, unused);
      linear_db = 20.0 * $log10(single / amplitude_of(FROM_DBM));
      for (level = FROM_DBM; level <= TO_DBM + 1.0e-9; level = level + STEP_DB) begin
        a = amplitude_of(level);
        run_window(a, 1, single, through, unused);
        run_window(a, 2, fundamental, unused, im3);
        gain_db = 20.0 * $log10(single / a);
        $display("level %.2f gain_db %.4f fundamental_dbm %.4f im3_dbm %.4f", level, gain_db,
                 dbm_of(fundamental), dbm_of(im3));
        if (!found && gain_db <= linear_db - 1.0 && level > FROM_DBM) begin
          p1db = previous_level + (level - previous_level) * (linear_db - 1.0 - previous_db) / (gain_db - previous_db);
          found = 1'b1;
        end
        previous_db = gain_db;
        previous_level = level;
      end
      $display("linear_gain_db = %.6f", linear_db);
      if (found)
        $display("p1db_dbm = %.6f", p1db);
      else
        $display("p1db_dbm = none");
    end
    $finish;
  end

endmodule
