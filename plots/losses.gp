load "plots/common.gp"
set terminal pngcairo size 640,560 font "DejaVu Sans,9" noenhanced
set output "doc/losses.png"
set multiplot layout 2,1
set xrange [9:15]
set xlabel "frequency (GHz)"
set ylabel "insertion loss, worst state (dB)"
set key top left
plot for [corner in "tt ss_hot ss_cold ff_cold"] data."figures_".corner.".dat" using 1:4 with lines lw 1.5 title corner
set ylabel "return loss, worst state (dB)"
set key bottom center horizontal
set yrange [0:*]
plot for [corner in "tt ss_hot ff_cold"] data."figures_".corner.".dat" using 1:6 with lines lw 1.5 title corner." in", \
     for [corner in "tt ss_hot ff_cold"] data."figures_".corner.".dat" using 1:7 with lines lw 1.5 dt 2 title corner." out"
unset multiplot
