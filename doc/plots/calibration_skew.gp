load "doc/plots/style.gp"
load "build/plots/data/calibration_skew.vars"
set output "doc/calibration_skew.png"
set title "Skew of CLK_FB against REF on each reference cycle, 1.5 pF net, driver 100 mV low\ncalibrate bench, tt, schematic coarse path, extracted fine_line and bpd"
set xlabel "REF cycle after reset release (0 is the last one before it)"
set ylabel "skew (ps), positive when CLK_FB is late"
unset key
set arrow 1 from lock_cycles, graph 0 to lock_cycles, graph 1 nohead dt 2 lc rgb "#555555"
set label 1 sprintf("LOCKED after %d cycles\nresidual %.1f ps", lock_cycles, residual) at lock_cycles, graph 0.9 left offset 0.5, 0
set xzeroaxis lt -1
plot "build/plots/data/calibration_skew.dat" using 1:2 with linespoints ls 1 title "skew"
