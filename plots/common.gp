set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set termoption noenhanced
set grid lc rgb "#d0d0d0"
set key top left box opaque
data = "build/plots/"
