// Single-vector wrapper of deskew_ctrl for ngspice d_cosim (Verilator)
//
// The d_cosim shim maps the first node of each port group to the vector's
// most significant bit, so the instance lists its nodes in the order below.
//   din  = {CLK, RST_N, LATE, EARLY, TRACK, OVERRIDE, TRACK_INTERVAL[1:0], CODE_IN[9:0]}
//   dout = {COARSE[4:0], FINE[4:0], BPD_EN, CLK_EN, LOCKED, RANGE_FLAG, WATCHDOG_FLAG, TRACK_LIMIT}

module deskew_ctrl_cosim (
  input  [17:0] din,
  output [15:0] dout
);

  deskew_ctrl ctrl (
    .CLK            (din[17]),
    .RST_N          (din[16]),
    .LATE           (din[15]),
    .EARLY          (din[14]),
    .TRACK          (din[13]),
    .OVERRIDE       (din[12]),
    .TRACK_INTERVAL (din[11:10]),
    .CODE_IN        (din[9:0]),
    .COARSE         (dout[15:11]),
    .FINE           (dout[10:6]),
    .BPD_EN         (dout[5]),
    .CLK_EN         (dout[4]),
    .LOCKED         (dout[3]),
    .RANGE_FLAG     (dout[2]),
    .WATCHDOG_FLAG  (dout[1]),
    .TRACK_LIMIT    (dout[0])
  );

endmodule
