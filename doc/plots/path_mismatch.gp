load "doc/plots/style.gp"
load "build/plots/data/path_mismatch.vars"
set output "doc/path_mismatch.png"
set title sprintf("Tile path against replica path at mid-code, %d fixed-seed mismatch samples\npaths bench, tt, schematic coarse path, extracted fine_line and bpd", samples)
set xlabel "path_skew_ps, CLK_FB less REF (ps)"
set ylabel "samples in each 20 ps bin"
set style fill solid 0.5 border lc rgb "#1b6ac9"
set boxwidth 20 absolute
left = (lowest < mean - 3 * sigma ? lowest : mean - 3 * sigma) - 40
right = (highest > mean + 3 * sigma ? highest : mean + 3 * sigma) + 40
set xrange [left:right]
set yrange [0:*]
set offsets 0, 0, graph 0.35, 0
set key top right
set arrow 1 from mean - 3 * sigma, graph 0 to mean - 3 * sigma, graph 1 nohead dt 2 lw 2 lc rgb "#c9401b"
set arrow 2 from mean + 3 * sigma, graph 0 to mean + 3 * sigma, graph 1 nohead dt 2 lw 2 lc rgb "#c9401b"
set arrow 3 from mean, graph 0 to mean, graph 1 nohead lw 2 lc rgb "#555555"
plot "build/plots/data/path_mismatch.dat" using 1:2 with boxes lc rgb "#1b6ac9" title sprintf("%d samples", samples), \
     NaN with lines lw 2 lc rgb "#555555" title sprintf("mean %.1f ps, sigma %.1f ps", mean, sigma), \
     NaN with lines dt 2 lw 2 lc rgb "#c9401b" title sprintf("3 sigma about the mean, %.1f to %.1f ps", mean - 3 * sigma, mean + 3 * sigma)
