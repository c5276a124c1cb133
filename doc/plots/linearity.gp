# Low-gain linearity at trim code 0, three corners
set terminal pngcairo size 800,600 font "sans,11"
set output out."/linearity.png"
set multiplot layout 2,1
set grid
set logscale x
set xrange [0.8:250]
set key top left
set ylabel "SLOW peak (mV)"
set logscale y
plot data."/linearity.dat" using 1:2 with linespoints title "tt", \
     "" using 1:4 with linespoints title "ss\\_cold", \
     "" using 1:6 with linespoints title "ff\\_hot"
unset logscale y
set xlabel "charge (pe)"
set ylabel "distance from the fitted line (% of full scale)"
set yrange [-1.6:1.6]
set key top right
plot data."/linearity.dat" using 1:3 with linespoints title "tt", \
     "" using 1:5 with linespoints title "ss\\_cold", \
     "" using 1:7 with linespoints title "ff\\_hot", \
     1.5 with lines dashtype 2 linecolor "black" title "INL limit", \
     -1.5 with lines dashtype 2 linecolor "black" notitle
unset multiplot
