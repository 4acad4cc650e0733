* Calibration of a late tile: 1.5 pF net, tile driver 100 mV below VDD
.param tile_cnet=1.5p
.param drv_supply={vdd_drv}
.include benches/calibrate_channel.spice
.end
