// Single-vector wrapper of deskew_ctrl for ngspice d_cosim (Verilator)
//
// The d_cosim shim maps the first node of each port group to the vector's
// most significant bit, so the instance lists its nodes in the order below.
//   din  = {CLK, RST_N, LATE, EARLY}
//   dout = {COARSE[4:0], FINE[4:0], BPD_EN, LOCKED, RANGE_FLAG, WATCHDOG_FLAG}

module deskew_ctrl_cosim (
  input  [3:0]  din,
  output [13:0] dout
);

  deskew_ctrl ctrl (
    .CLK           (din[3]),
    .RST_N         (din[2]),
    .LATE          (din[1]),
    .EARLY         (din[0]),
    .COARSE        (dout[13:9]),
    .FINE          (dout[8:4]),
    .BPD_EN        (dout[3]),
    .LOCKED        (dout[2]),
    .RANGE_FLAG    (dout[1]),
    .WATCHDOG_FLAG (dout[0])
  );

endmodule
