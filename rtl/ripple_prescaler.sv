// Ripple counter that times the tracking interval. Only the first stage runs
// on the input clock, each later one on the fall of the stage before it.
// The first stage's count also comes out inverted, from its Q_N, so that a
// reader can leave its Q unloaded.

module ripple_prescaler #(
  parameter int STAGES = 16
) (
  input  logic              clock,
  input  logic              reset_n,
  output logic [STAGES-1:0] count,
  output logic              first_n
);

  logic [STAGES:0] stage_clock;

  assign stage_clock[0] = clock;
  assign first_n = stage_clock[1];

  for (genvar stage = 0; stage < STAGES; stage++) begin : ripple
    logic state;
    logic state_n;

`ifdef SYNTHESIS
    // The kit's reset flop with both outputs toggles through its own Q_N,
    // which saves an inverter on the fastest nets, and Q_N rises as Q falls
    // to clock the next stage. The flow finds these flops by name to put a
    // generated clock on each Q_N.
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

endmodule
