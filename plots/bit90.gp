load "plots/common.gp"
set output "doc/bit90_ideal.png"
set xlabel "frequency (GHz)"
set ylabel "90 degree bit step (deg)"
set xrange [9:15]
set key top center
plot data."bit90_extracted.dat" using 1:2 with lines lw 2 lc rgb "black" title "line equations", \
     data."bit90_extracted.dat" using 1:3 with lines lw 1.5 dt 2 lc rgb "black" title "lumped ladders, ideal switches", \
     data."bit90_schematic.dat" using 1:4 with lines lw 1.5 lc rgb "#1f77b4" title "transistor bit, schematic", \
     data."bit90_extracted.dat" using 1:4 with lines lw 1.5 lc rgb "#d62728" title "transistor bit, extracted core"
