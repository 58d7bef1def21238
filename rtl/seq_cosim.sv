// vlnggen maps ports by the order of Verilator's header, so keep one vector each way
module seq_cosim (
    input  logic [2:0] din,
    output logic [5:0] dout
);

  seq core (
      .clk(din[2]),
      .test_en(din[1]),
      .comp(din[0]),
      .inj_en(dout[5]),
      .sample(dout[4]),
      .cmp_clk(dout[3]),
      .det_en(dout[2]),
      .pass(dout[1]),
      .fail(dout[0])
  );

endmodule
