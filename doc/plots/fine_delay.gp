load "doc/plots/style.gp"
set output "doc/fine_delay.png"
set title "Fine line delay against fine code, coarse line at 16 ahead of it\nfine bench, extracted fine_line"
set xlabel "FINE code"
set ylabel "fine line input to output delay (ns)"
set xrange [-1:32]
set xtics 4
plot "build/plots/data/fine_delay.dat" using 1:2 with linespoints ls 1 title "tt", \
     "" using 1:3 with linespoints ls 2 title "ss_cold", \
     "" using 1:4 with linespoints ls 3 title "ff_hot"
