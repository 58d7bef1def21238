module seq_tb;

  localparam real PI = 3.141592653589793;
  localparam real F0_HZ = 1.5e9;
  localparam real ATTEN_DB = 20.2;

  // -30 dBm at the core input as an incident wave, raised by the attenuation to the pad
  localparam real TONE_CORE_DBM = -30.0;
  localparam real TONE_V = $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (TONE_CORE_DBM / 10.0)) * 10.0 ** (ATTEN_DB / 20.0);

  localparam real RF_STEP_NS = 0.01;
  localparam real HALF_PERIOD_NS = 5.0;
  localparam real FLAG_LIMIT_NS = 500.0;
  localparam integer VERDICT_EDGE = 32;
  localparam integer ABORT_EDGE = 26;

  real rfin = 0.0;
  real tone = 0.0;
  real vref = 0.175;
  real rfout;
  real atb;
  logic clk;
  logic test_en;
  logic pass;
  logic fail;

  suntap_rn #(
      .ATTEN_DB(ATTEN_DB)
  ) dut (
      .rfin(rfin),
      .tone(tone),
      .rfout(rfout),
      .test_en(test_en),
      .clk(clk),
      .vref(vref),
      .atb(atb),
      .pass(pass),
      .fail(fail)
  );

  // tone at the pad, on the detector's time step
  always begin
    tone = TONE_V * $sin(2.0 * PI * F0_HZ * $realtime * 1.0e-9);
    #(RF_STEP_NS);
  end

  initial begin
    clk = 1'b0;
    forever #(HALF_PERIOD_NS) clk = ~clk;
  end

  // flag monitor
  localparam integer IDLE = 0;
  localparam integer BEFORE = 1;
  localparam integer AT_VERDICT = 2;
  localparam integer AFTER = 3;
  localparam integer CLEARING = 4;

  integer phase = CLEARING;
  integer failures = 0;
  string case_name = "start";
  logic early;
  logic unsteady;
  logic stale;
  logic flagged;
  realtime rise_time;
  realtime flag_time;

  always @(pass or fail or phase) begin
    if (phase == BEFORE && (pass !== 1'b0 || fail !== 1'b0))
      early = 1'b1;
    if (phase == AFTER && {pass, fail} !== 2'b10 && {pass, fail} !== 2'b01)
      unsteady = 1'b1;
    if (phase == IDLE && (pass !== 1'b0 || fail !== 1'b0))
      stale = 1'b1;
    if (!flagged && (pass === 1'b1 || fail === 1'b1)) begin
      flagged = 1'b1;
      flag_time = $realtime;
    end
  end

  task automatic miss(input string what);
    failures += 1;
    $display("miss: %s: %s", case_name, what);
  endtask

  // one test: expected is 1 for PASS, abort_edge drops TEST_EN after that clock edge (negative for none)
  task automatic run_case(input string name, input logic expected, input integer abort_edge);
    case_name = name;
    early = 1'b0;
    unsteady = 1'b0;
    stale = 1'b0;
    flagged = 1'b0;

    // TEST_EN rises between clock edges, as from an unsynchronised tester
    @(negedge clk);
    #2;
    rise_time = $realtime;
    phase = BEFORE;
    test_en = 1'b1;

    if (abort_edge >= 0) begin
      repeat (abort_edge + 1) @(posedge clk);
      #3;
      phase = CLEARING;
      test_en = 1'b0;
      #1;
      phase = IDLE;
      repeat (2 * VERDICT_EDGE) @(posedge clk);
      if (flagged)
        miss($sformatf("a flag rose at %0.1f ns after TEST_EN was dropped", flag_time - rise_time));
    end else begin
      repeat (VERDICT_EDGE + 1) @(posedge clk);
      phase = AT_VERDICT;
      #1;
      phase = AFTER;
      if ({pass, fail} !== (expected ? 2'b10 : 2'b01))
        miss($sformatf("pass %b fail %b at the verdict, expected %s", pass, fail, expected ? "PASS" : "FAIL"));
      if (!flagged)
        miss("no flag latched");
      else if (flag_time - rise_time > FLAG_LIMIT_NS)
        miss($sformatf("flag latched %0.1f ns after TEST_EN", flag_time - rise_time));

      repeat (10) @(posedge clk);
      #3;
      if (unsteady)
        miss("not exactly one flag high between the verdict and TEST_EN falling");
      phase = CLEARING;
      test_en = 1'b0;
      #1;
      phase = IDLE;
      repeat (10) @(posedge clk);
    end

    if (early)
      miss("a flag was high before the verdict");
    if (stale)
      miss("a flag was high after TEST_EN fell");
    phase = CLEARING;
  endtask

  initial begin
    test_en = 1'b0;
    #100;
    phase = IDLE;

    run_case("healthy", 1'b1, -1);
    run_case("repeat", 1'b1, -1);

    force dut.cascode_on = 1'b0;
    run_case("cascode_off", 1'b0, -1);
    release dut.cascode_on;

    force dut.comp = 1'b1;
    run_case("comp_high", 1'b0, -1);
    release dut.comp;

    force dut.comp = 1'b0;
    run_case("comp_low", 1'b0, -1);
    release dut.comp;

    run_case("abort", 1'b0, ABORT_EDGE);
    run_case("after_abort", 1'b1, -1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
