module seq (
    input  logic clk,
    input  logic test_en,
    input  logic comp,
    output logic inj_en,
    output logic sample,
    output logic cmp_clk,
    output logic det_en,
    output logic pass,
    output logic fail
);

  localparam logic [5:0] SAMPLE_END = 6'd20;
  localparam logic [5:0] PRE_CHECK = 6'd21;
  localparam logic [5:0] PRE_READ = 6'd22;
  localparam logic [5:0] INJECT = 6'd22;
  localparam logic [5:0] POST_CHECK = 6'd31;
  localparam logic [5:0] VERDICT = 6'd32;

  logic       armed;
  logic       active;
  logic [5:0] cycle;
  logic [5:0] cycle_next;
  logic       pre;

  // test_en synchroniser, asserted asynchronously so that outputs clear without a clock
  always_ff @(posedge clk or negedge test_en)
    if (!test_en) begin
      armed  <= 1'b0;
      active <= 1'b0;
    end else begin
      armed  <= 1'b1;
      active <= armed;
    end

  assign cycle_next = (cycle == VERDICT) ? cycle : cycle + 6'd1;

  // cycle counts from the first edge after test_en rises, so the synchroniser takes cycles 0 and 1
  always_ff @(posedge clk or negedge active)
    if (!active) begin
      cycle   <= 6'd1;
      det_en  <= 1'b0;
      sample  <= 1'b0;
      cmp_clk <= 1'b0;
      inj_en  <= 1'b0;
      pre     <= 1'b0;
      pass    <= 1'b0;
      fail    <= 1'b0;
    end else begin
      cycle   <= cycle_next;
      det_en  <= 1'b1;
      sample  <= cycle_next < SAMPLE_END;
      cmp_clk <= cycle_next == PRE_CHECK || cycle_next == POST_CHECK;
      inj_en  <= cycle_next >= INJECT && cycle_next < VERDICT;

      // comp is taken one cycle after each comparator clock rises
      if (cycle_next == PRE_READ)
        pre <= comp;
      if (cycle_next == VERDICT && cycle != VERDICT) begin
        pass <= !pre && comp;
        fail <= pre || !comp;
      end
    end

endmodule
