module linearity_tb;

  parameter real K1 = 10.0;
  parameter real K3 = -100.0;
  parameter real ZOUT_RE = 70.0;
  parameter real ZOUT_IM = 0.0;
  parameter real NF_DB = 1.0;
  parameter integer SEED = 1;

  parameter real FROM_DBM = -40.0;
  parameter real TO_DBM = 0.0;
  parameter real STEP_DB = 1.0;

  localparam real PI = 3.141592653589793;
  localparam real F0 = 1.5e9;
  localparam real F1 = 1.49e9;
  localparam real F2 = 1.51e9;
  localparam real STEP_NS = 0.01;
  localparam real WINDOW_NS = 100.0;

  real rfin = 0.0;
  real rfout;
  real atb;
  real idle = 0.0;
  real vref = 0.175;
  logic test_en = 1'b0;
  logic clk = 1'b0;
  logic pass, fail;

  suntap_rn #(
      .K1(K1), .K3(K3), .ZOUT_RE(ZOUT_RE), .ZOUT_IM(ZOUT_IM), .PORT_OHM(0.0), .NF_DB(NF_DB), .SEED(SEED)
  ) application (
      .rfin(rfin), .tone(idle), .rfout(rfout), .test_en(test_en), .clk(clk),
      .vref(vref), .atb(atb), .pass(pass), .fail(fail)
  );

  function automatic real amplitude_of(input real dbm);
    return $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  // one window of a single tone at f0, or two tones at f1 and f2; returns the output amplitudes
  task automatic run_window(input real a, input integer tones, output real fundamental, output real im3);
    real t, c1, s1, c2, s2, c3, s3, c4, s4, samples;
    integer n;
    c1 = 0.0; s1 = 0.0; c2 = 0.0; s2 = 0.0; c3 = 0.0; s3 = 0.0; c4 = 0.0; s4 = 0.0;
    samples = WINDOW_NS / STEP_NS;
    for (n = 0; n < samples; n = n + 1) begin
      t = $realtime * 1.0e-9;
      if (tones == 1)
        rfin = a * $cos(2.0 * PI * F0 * t);
      else
        rfin = a * ($cos(2.0 * PI * F1 * t) + $cos(2.0 * PI * F2 * t));
      #(STEP_NS / 2.0);
      if (tones == 1) begin
        c1 = c1 + rfout * $cos(2.0 * PI * F0 * t);
        s1 = s1 + rfout * $sin(2.0 * PI * F0 * t);
      end else begin
        c1 = c1 + rfout * $cos(2.0 * PI * F1 * t);
        s1 = s1 + rfout * $sin(2.0 * PI * F1 * t);
        c2 = c2 + rfout * $cos(2.0 * PI * F2 * t);
        s2 = s2 + rfout * $sin(2.0 * PI * F2 * t);
        c3 = c3 + rfout * $cos(2.0 * PI * (2.0 * F1 - F2) * t);
        s3 = s3 + rfout * $sin(2.0 * PI * (2.0 * F1 - F2) * t);
        c4 = c4 + rfout * $cos(2.0 * PI * (2.0 * F2 - F1) * t);
        s4 = s4 + rfout * $sin(2.0 * PI * (2.0 * F2 - F1) * t);
      end
      #(STEP_NS / 2.0);
    end
    rfin = 0.0;
    if (tones == 1) begin
      fundamental = 2.0 * $sqrt(c1 ** 2 + s1 ** 2) / samples;
      im3 = 0.0;
    end else begin
      fundamental = ($sqrt(c1 ** 2 + s1 ** 2) + $sqrt(c2 ** 2 + s2 ** 2)) / samples;
      im3 = ($sqrt(c3 ** 2 + s3 ** 2) + $sqrt(c4 ** 2 + s4 ** 2)) / samples;
    end
  endtask

  real level, a, single, unused, fundamental, im3, gain_db, linear_db, previous_db, previous_level;
  real p1db;
  logic found;

  initial begin
    found = 1'b0;
    p1db = 0.0;
    previous_db = 0.0;
    previous_level = 0.0;
    // the weakest level is the linear reference, weak enough for the cubic and strong enough over the noise
    run_window(amplitude_of(FROM_DBM), 1, single, unused);
    linear_db = 20.0 * $log10(single / amplitude_of(FROM_DBM));

    // single-tone gain and two-tone products at each level, per tone for the two tones
    for (level = FROM_DBM; level <= TO_DBM + 1.0e-9; level = level + STEP_DB) begin
      a = amplitude_of(level);
      run_window(a, 1, single, unused);
      run_window(a, 2, fundamental, im3);
      gain_db = 20.0 * $log10(single / a);
      $display("level %.2f gain_db %.4f fundamental_dbm %.4f im3_dbm %.4f", level, gain_db,
               10.0 * $log10(fundamental ** 2 / 100.0 / 1.0e-3), 10.0 * $log10(im3 ** 2 / 100.0 / 1.0e-3));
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
    $display("vip3_dbm = %.6f", 10.0 * $log10(application.V_IP3 ** 2 / 100.0 / 1.0e-3));
    $finish;
  end

endmodule
