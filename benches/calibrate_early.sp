* Calibration of an early tile: 0.5 pF net, tile driver on VDD
.param tile_cnet=0.5p
.param drv_supply={vdd}
.include benches/calibrate_channel.spice
.end
