// Ripple counter that times the tracking interval. Only the first stage runs
// on the input clock, each later one on the fall of the stage before it.
// low_ones is high while the low four bits are all ones, one cycle in
// sixteen. It is decoded here from the first stage's Q_N, which switches at
// the full rate anyway, so that the first stage's Q carries no load.

module ripple_prescaler #(
  parameter int STAGES = 16
) (
  input  logic              clock,
  input  logic              reset_n,
  output logic [STAGES-1:0] count,
  output logic              low_ones
);

  logic [STAGES:0] stage_clock;

  assign stage_clock[0] = clock;

  for (genvar stage = 0; stage < STAGES; stage++) begin : ripple
    logic state;
    logic state_n;

`ifdef SYNTHESIS
    // The kit's reset flop with both outputs toggles through its own Q_N,
    // which saves an inverter on the fastest nets, and Q_N rises as Q falls
    // to clock the next stage. The flow finds these flops by name to put a
    // generated clock on each later stage's clock pin.
    sky130_fd_sc_hd__dfrbp_1 flop (
      .CLK     (stage_clock[stage]),
      .D       (state_n),
      .RESET_B (reset_n),
      .Q       (state),
      .Q_N     (state_n)
    );
`else
    always_ff @(posedge stage_clock[stage] or negedge reset_n)
      if (!reset_n)
        state <= 1'b0;
      else
        state <= !state;

    assign state_n = !state;
`endif

    assign stage_clock[stage + 1] = state_n;
    assign count[stage] = state;
  end

  // low nibble decode
`ifdef SYNTHESIS
  // The first stage's Q_N meets a single two-input gate, whose other input
  // holds its output low for fourteen cycles in sixteen
  logic upper_ones_n;

  sky130_fd_sc_hd__nand3_1 upper_decode (
    .A (count[1]),
    .B (count[2]),
    .C (count[3]),
    .Y (upper_ones_n)
  );

  sky130_fd_sc_hd__nor2_1 low_decode (
    .A (stage_clock[1]),
    .B (upper_ones_n),
    .Y (low_ones)
  );
`else
  assign low_ones = &count[3:0];
`endif

endmodule
