# Slow pulses of 1, 3 and 10 pe at high gain, three corners
set terminal pngcairo size 800,480 font "sans,11"
set output out."/pulses.png"
set xlabel "time from the charge (ns)"
set ylabel "SLOW above its baseline (mV)"
set xrange [-50:700]
set key top right
set grid
plot data."/pulses_tt.dat" using 1:2 with lines lw 1.5 dashtype 1 linecolor 1 title "tt", \
     "" using 1:3 with lines lw 1.5 dashtype 1 linecolor 1 notitle, \
     "" using 1:4 with lines lw 1.5 dashtype 1 linecolor 1 notitle, \
     data."/pulses_ss_cold.dat" using 1:2 with lines lw 1.5 dashtype 2 linecolor 2 title "ss\\_cold", \
     "" using 1:3 with lines lw 1.5 dashtype 2 linecolor 2 notitle, \
     "" using 1:4 with lines lw 1.5 dashtype 2 linecolor 2 notitle, \
     data."/pulses_ff_hot.dat" using 1:2 with lines lw 1.5 dashtype 3 linecolor 3 title "ff\\_hot", \
     "" using 1:3 with lines lw 1.5 dashtype 3 linecolor 3 notitle, \
     "" using 1:4 with lines lw 1.5 dashtype 3 linecolor 3 notitle
