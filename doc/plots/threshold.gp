# Fine threshold against FINE code at tt, with the code the search found
set terminal pngcairo size 800,480 font "sans,11"
set output out."/threshold.png"
set xlabel "FINE code"
set ylabel "threshold (pe)"
set xrange [-0.5:15.5]
set xtics 1
set key top left
set grid
plot data."/threshold_0.dat" using 1:2 with linespoints lw 1.5 title "trim 0, fine DAC levels", \
     data."/threshold_255.dat" using 1:2 with linespoints lw 1.5 title "trim 255, fine DAC levels", \
     data."/fires_0.dat" using 1:2 with points pointtype 7 pointsize 1.2 title "trim 0, bisected", \
     data."/fires_255.dat" using 1:2 with points pointtype 5 pointsize 1.2 title "trim 255, bisected", \
     data."/fires_0.dat" using ($3 > 0 ? $1 : 1/0):2 with points pointtype 6 pointsize 3 linecolor "black" title "found code", \
     data."/fires_255.dat" using ($3 > 0 ? $1 : 1/0):2 with points pointtype 6 pointsize 3 linecolor "black" notitle, \
     0.5 with lines dashtype 2 linecolor "black" title "0.5 pe"
