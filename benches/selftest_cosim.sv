// Vector wrapper that puts the self-test controller into ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim fills a vector from its leftmost bit, so the ranges ascend and the deck's node lists
// read in bit order.
module selftest_cosim (
    input  logic [0:18] din,   // test, tclk, inc, then lim_lo and lim_hi from bit 0
    output logic [0:9]  dout   // short_if, pass, then count from bit 0
);

  selftest controller (
      .test    (din[0]),
      .tclk    (din[1]),
      .inc     (din[2]),
      .lim_lo  ({din[10], din[9], din[8], din[7], din[6], din[5], din[4], din[3]}),
      .lim_hi  ({din[18], din[17], din[16], din[15], din[14], din[13], din[12], din[11]}),
      .short_if(dout[0]),
      .pass    (dout[1]),
      .count   ({dout[9], dout[8], dout[7], dout[6], dout[5], dout[4], dout[3], dout[2]})
  );

endmodule
