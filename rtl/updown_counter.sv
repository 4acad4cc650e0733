// Saturating up-down counter with a synchronous load

module updown_counter #(
  parameter int WIDTH = 5
) (
  input  logic             clock,
  input  logic             load,
  input  logic [WIDTH-1:0] load_value,
  input  logic             up,
  input  logic             down,
  output logic [WIDTH-1:0] count
);

  always_ff @(posedge clock) begin
    if (load)
      count <= load_value;
    else if (up && !down && count != '1)
      count <= count + 1'b1;
    else if (down && !up && count != '0)
      count <= count - 1'b1;
  end

endmodule
