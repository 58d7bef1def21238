module reset_tb;

  real rfin = 0.0;
  real tone = 0.0;
  real vref = 0.175;
  real rfout;
  real atb;
  logic clk;
  logic test_en;
  logic comp;

  logic inj_en;
  logic sample;
  logic cmp_clk;
  logic det_en;
  logic pass;
  logic fail;
  logic model_pass;
  logic model_fail;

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

  suntap_rn model (
      .rfin(rfin),
      .tone(tone),
      .rfout(rfout),
      .test_en(test_en),
      .clk(clk),
      .vref(vref),
      .atb(atb),
      .pass(model_pass),
      .fail(model_fail)
  );

  // the model's comparator output is held unknown like the sequencer's own comp input
  initial force model.comp = comp;

  localparam integer WIDTH = 8;
  logic [WIDTH-1:0] outputs;
  assign outputs = {inj_en, sample, cmp_clk, det_en, pass, fail, model_pass, model_fail};

  string names[WIDTH] = '{"inj_en", "sample", "cmp_clk", "det_en", "pass", "fail", "model pass", "model fail"};
  integer unknown = 0;

  // bit by bit, because $isunknown on a concatenation reads 1 for known values in this Icarus
  task automatic count_unknown(input string stage);
    for (int i = 0; i < WIDTH; i++)
      if (outputs[WIDTH-1-i] !== 1'b0 && outputs[WIDTH-1-i] !== 1'b1) begin
        unknown += 1;
        $display("unknown: %s is %b %s", names[i], outputs[WIDTH-1-i], stage);
      end
  endtask

  // clk, test_en and comp start as 1'bx, and TEST_EN goes low here rather than in its declaration, which
  // would give no negedge
  initial begin
    clk = 1'bx;
    test_en = 1'bx;
    comp = 1'bx;
    #20;
    test_en = 1'b0;
    #20;
    count_unknown("with no clock edge");

    repeat (10) begin
      clk = 1'b0;
      #5;
      clk = 1'b1;
      #5;
    end
    count_unknown("after 10 clock edges");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
