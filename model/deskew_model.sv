// Timed real-number model of the deskew channel, with the ports of the
// deskew subcircuit. Each edge of CLK_IN reaches CLK_TILE after the input
// buffer, the coarse line at COARSE, the fine line at FINE and the tile
// driver into a net of TILE_NET_PF, and reaches REF through the replica path
// held at mid-code. While BPD_EN is high the detector compares CLK_FB with
// REF and raises LATE or EARLY. While CLK_EN is high CLK_CTRL runs as the
// inverted clock.

`timescale 1ns/1fs

module deskew_model #(
  parameter string TABLES      = "",
  parameter real   TILE_NET_PF = 1.0
) (
  input  real        VDD,
  input  real        VSS,
  input  real        VDD_DRV,
  input  real        VDD_FB,
  input  real        IBIAS,
  input  wire        CLK_IN,
  output logic       CLK_TILE,
  input  wire        CLK_FB,
  input  wire  [4:0] COARSE,
  input  wire  [4:0] FINE,
  input  wire        BPD_EN,
  input  wire        CLK_EN,
  output logic       LATE,
  output logic       EARLY,
  output logic       CLK_CTRL
);

  `include "deskew_tables.svh"

  real tile_net_pf = TILE_NET_PF;

  real plant_ps = 0.0;

  // A chip simulation can give the tile net's load at run time
  function automatic void set_load(input real cnet_pf);
    tile_net_pf = cnet_pf;
  endfunction

  // Benches move the tile edge by a planted skew, as a heavier net or a
  // drop on the driver supply would
  function automatic void plant_skew(input real skew_ps);
    plant_ps = skew_ps;
  endfunction

  initial begin
    CLK_TILE = 1'b0;
    LATE = 1'b0;
    EARLY = 1'b0;
    CLK_CTRL = 1'b0;
    if (TABLES != "")
      load_tables(TABLES);
  end

  // power
  // Below 90% of the table's supply or without 1 uA of bias the delays no
  // longer hold, so the outputs go unknown instead of carrying a wrong edge.
  logic powered;

  always @*
    powered = tables_loaded && VDD - VSS > 0.9 * table_vdd && IBIAS > 1e-6;

  // tile path
  real tile_ps;

  always @(CLK_IN) begin
    if (!powered || (^{CLK_IN, COARSE, FINE}) === 1'bx) begin
      CLK_TILE <= 1'bx;
    end else begin
      tile_ps = input_ps + coarse_ps[COARSE] + fine_ps[FINE]
              + driver_delay(tile_net_pf, VDD - VDD_DRV, 1'b0) + plant_ps;
      CLK_TILE <= #(tile_ps * 1e-3) CLK_IN;
    end
  end

  // replica path
  logic ref_clock = 1'b0;

  always @(CLK_IN) begin
    if (!powered || CLK_IN !== 1'b0 && CLK_IN !== 1'b1)
      ref_clock <= 1'bx;
    else
      ref_clock <= #(replica_ps * 1e-3) CLK_IN;
  end

  // controller clock
  // The enable is latched while CLK_IN is high, so CLK_EN can change at any
  // time without cutting a CLK_CTRL pulse.
  logic enable_latched = 1'b0;

  always @*
    if (CLK_IN === 1'b1)
      enable_latched = CLK_EN;

  always @(CLK_IN or enable_latched) begin
    if (!powered)
      CLK_CTRL <= #(ctrl_ps * 1e-3) 1'bx;
    else
      CLK_CTRL <= #(ctrl_ps * 1e-3) !CLK_IN && enable_latched;
  end

  // detector
  // The racing latch decides when the later of REF and CLK_FB rises and
  // rests again when both are low. Its decision point is offset_ps of skew.
  realtime ref_time = -1.0;
  realtime feedback_time = -1.0;
  real     skew_ps;

  task automatic decide;
    if (BPD_EN === 1'b1 && ref_clock === 1'b1 && CLK_FB === 1'b1
        && ref_time >= 0 && feedback_time >= 0 && !LATE && !EARLY) begin
      skew_ps = (feedback_time - ref_time) * 1e3;
      LATE  <= #(resolve_ps * 1e-3) skew_ps > offset_ps;
      EARLY <= #(resolve_ps * 1e-3) skew_ps <= offset_ps;
    end
  endtask

  always @(posedge ref_clock) begin
    ref_time = $realtime;
    decide();
  end

  always @(posedge CLK_FB) begin
    feedback_time = $realtime;
    decide();
  end

  always @(negedge ref_clock or negedge CLK_FB or negedge BPD_EN) begin
    if ((ref_clock === 1'b0 && CLK_FB === 1'b0) || BPD_EN === 1'b0) begin
      LATE  <= 1'b0;
      EARLY <= 1'b0;
    end
  end

endmodule

// Tile clock net of TILE_NET_PF from the driver's end to the far end, with
// the delay of the tables' driver rows
module deskew_tile_net_model #(
  parameter string TABLES      = "",
  parameter real   TILE_NET_PF = 1.0
) (
  input  real  VDD,
  input  real  VDD_DRV,
  input  wire  NEAR,
  output logic FAR
);

  `include "deskew_tables.svh"

  real net_ps;
  real tile_net_pf = TILE_NET_PF;

  function automatic void set_load(input real cnet_pf);
    tile_net_pf = cnet_pf;
  endfunction

  initial begin
    FAR = 1'b0;
    if (TABLES != "")
      load_tables(TABLES);
  end

  always @(NEAR) begin
    net_ps = driver_delay(tile_net_pf, VDD - VDD_DRV, 1'b1) - driver_delay(tile_net_pf, VDD - VDD_DRV, 1'b0);
    FAR <= #(net_ps * 1e-3) NEAR;
  end

endmodule
