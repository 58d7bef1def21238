// never calls $finish, for the bench's time-out
module hang_tb;

  initial forever #1;

endmodule
