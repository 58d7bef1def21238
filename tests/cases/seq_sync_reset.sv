// stand-in sequencer whose reset acts only on a clock edge, so its outputs stay unknown until the clock runs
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

  always_ff @(posedge clk)
    if (!test_en) begin
      inj_en  <= 1'b0;
      sample  <= 1'b0;
      cmp_clk <= 1'b0;
      det_en  <= 1'b0;
      pass    <= 1'b0;
      fail    <= 1'b0;
    end

endmodule
