load "plots/common.gp"
set output "doc/mismatch.png"
set xlabel "state"
set ylabel "phase error after trim (deg)"
set xrange [-0.5:31.5]
set xtics 4
set key off
plot for [sample=2:11] data."mismatch.dat" using ($1 + 0.03 * (sample - 6)):(column(sample)) with points pt 7 ps 0.5 lc rgb "#1f4e9a"
