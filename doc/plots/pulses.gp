# Slow pulses of 1, 3 and 10 pe at high gain, three corners
set terminal pngcairo size 800,480 font "sans,11"
set output out."/pulses.png"
set xlabel "time from the charge (ns)"
set ylabel "SLOW above its baseline (mV)"
set xrange [-50:700]
set key top right
set grid
plot for [n in "1 3 10"] data."/pulses_tt_".n.".dat" using 1:2 with lines lw 1.5 dashtype 1 linecolor 1 \
         title (n eq "1" ? "tt" : ""), \
     for [n in "1 3 10"] data."/pulses_ss_cold_".n.".dat" using 1:2 with lines lw 1.5 dashtype 2 linecolor 2 \
         title (n eq "1" ? "ss\\_cold" : ""), \
     for [n in "1 3 10"] data."/pulses_ff_hot_".n.".dat" using 1:2 with lines lw 1.5 dashtype 3 linecolor 3 \
         title (n eq "1" ? "ff\\_hot" : "")
