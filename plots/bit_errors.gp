load "plots/common.gp"
set output "doc/bit_errors.png"
set xlabel "frequency (GHz)"
set ylabel "step error in the chain after trim (deg)"
set xrange [9:15]
set key top left
plot data."phases_tt.dat" using 1:($18 - 180.0) with lines lw 1.5 title "180", \
     data."phases_tt.dat" using 1:($10 - 90.0) with lines lw 1.5 title "90", \
     data."phases_tt.dat" using 1:($6 - 45.0) with lines lw 1.5 title "45", \
     data."phases_tt.dat" using 1:($4 - 22.5) with lines lw 1.5 title "22.5", \
     data."phases_tt.dat" using 1:($3 - 11.25) with lines lw 1.5 title "11.25"
