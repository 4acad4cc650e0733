load "doc/plots/style.gp"
set output "doc/coarse_delay.png"
set title "Tile path delay against coarse code at fine 16\nrange bench, schematic coarse path, extracted fine_line and bpd"
set xlabel "COARSE code"
set ylabel "CLK_IN to CLK_FB delay (ns)"
set xrange [-1:32]
set xtics 4
plot "build/plots/data/coarse_delay.dat" using 1:2 with linespoints ls 1 title "tt", \
     "" using 1:3 with linespoints ls 2 title "ss_cold", \
     "" using 1:4 with linespoints ls 3 title "ff_hot"
