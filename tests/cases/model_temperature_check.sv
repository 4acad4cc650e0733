// Model tables at two temperatures: the delays printed at 0, 42.5, 85 and 100 C

`timescale 1ns/1fs

module model_temperature_check;

  real  vdd = 1.8;
  real  vdd_drv = 1.7;
  real  zero = 0.0;
  real  ibias = 2e-6;
  logic clk_in = 1'b0;
  logic clk_tile;
  logic late;
  logic early;
  logic clk_ctrl;
  logic net_far;

  deskew_model channel (
    .VDD(vdd), .VSS(zero), .VDD_DRV(vdd_drv), .VDD_FB(vdd_drv), .IBIAS(ibias),
    .CLK_IN(clk_in), .CLK_TILE(clk_tile), .CLK_FB(net_far),
    .COARSE(5'd5), .FINE(5'd20), .BPD_EN(1'b0), .CLK_EN(1'b0),
    .LATE(late), .EARLY(early), .CLK_CTRL(clk_ctrl));

  deskew_tile_net_model net (
    .VDD(vdd), .VDD_DRV(vdd_drv), .NEAR(clk_tile), .FAR(net_far));

  string cold;
  string hot;
  real   temperatures [4] = '{0.0, 42.5, 85.0, 100.0};

  initial begin
    if (!$value$plusargs("cold=%s", cold) || !$value$plusargs("hot=%s", hot))
      $fatal(1, "temperature check: needs +cold and +hot");
    channel.load_temperature_tables(cold, hot);
    net.load_temperature_tables(cold, hot);
    foreach (temperatures[index]) begin
      channel.set_temperature(temperatures[index]);
      net.set_temperature(temperatures[index]);
      $display("at %.1f temp %.3f input %.3f coarse %.3f fine %.3f replica %.3f offset %.3f far %.3f",
               temperatures[index], channel.table_temp, channel.input_ps, channel.coarse_ps[5],
               channel.fine_ps[20], channel.replica_ps, channel.offset_ps, net.driver_delay(1.5, 0.15, 1'b1));
    end
    $finish(0);
  end

endmodule
