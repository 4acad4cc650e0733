// Glitch-free clock gate: the kit's latch-based gating cell in synthesis

module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gating_cell (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated)
  );
`else
  logic enable_latched;

  always_latch
    if (!clock)
      enable_latched = enable;

  assign gated = clock && enable_latched;
`endif

endmodule
