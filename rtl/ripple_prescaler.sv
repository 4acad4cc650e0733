// Ripple counter that times the tracking interval. Only the first stage runs
// on the input clock, each later one on the fall of the stage before it.

module ripple_prescaler #(
  parameter int STAGES = 16
) (
  input  logic              clock,
  input  logic              reset_n,
  output logic [STAGES-1:0] count
);

  for (genvar stage = 0; stage < STAGES; stage++) begin : ripple
    logic state;

    if (stage == 0) begin : first
      always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
          state <= 1'b0;
        else
          state <= !state;
    end else begin : later
      always_ff @(negedge count[stage-1] or negedge reset_n)
        if (!reset_n)
          state <= 1'b0;
        else
          state <= !state;
    end

    assign count[stage] = state;
  end

endmodule
