load "plots/common.gp"
set output "doc/phases.png"
set xlabel "frequency (GHz)"
set ylabel "relative phase (deg)"
set xrange [9:15]
set yrange [-30:400]
set ytics 45
set key off
plot for [state=0:31] data."phases_tt.dat" using 1:(column(state + 2)) with lines lw 1 lc rgb "#1f4e9a"
