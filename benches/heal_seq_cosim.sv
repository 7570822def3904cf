// ============================================================================
// heal_seq_cosim.sv : heal_seq on one input and one output vector
// ============================================================================
// d_cosim maps its port lists most significant bit first, so the deck lists
// [code9 .. code0 start rst_n clk] and [valid busy en25 .. en0].

`timescale 1ns/1ps

module heal_seq_cosim (
    input  wire [12:0] din,               // {code[9:0], start, rst_n, clk}
    output wire [27:0] dout               // {valid, busy, en[25:0]}
);

  heal_seq sequencer (
      .clk   (din[0]),
      .rst_n (din[1]),
      .start (din[2]),
      .code  (din[12:3]),
      .en    (dout[25:0]),
      .busy  (dout[26]),
      .valid (dout[27])
  );

endmodule
