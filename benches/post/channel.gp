# Main job: the search, then the pulses
set terminal pngcairo size 900,720 font "sans,10"
set output out
set datafile commentschars "#"
set multiplot layout 3,1
set grid
set key top right

# FINE through the search
set title "threshold search"
set xlabel "time (us)"
set ylabel "FINE"
set xrange [19.5:done + 0.5]
set yrange [-0.5:15.5]
set ytics 0,4,15
code(a, b, c, d) = 8 * (a > vdd / 2) + 4 * (b > vdd / 2) + 2 * (c > vdd / 2) + (d > vdd / 2)
plot run using ($1 * 1e6):(code($10, $12, $14, $16)) with steps lw 1.5 title "FINE", \
     run using ($1 * 1e6):(15 * ($4 > vdd / 2)) with lines lw 1 dashtype 2 title "TRIG (high at 15)"

# SLOW and FAST around the pulses
set title "1, 3 and 10 pe 2, 4 and 6 us after DONE"
set ylabel "V"
set xrange [done + 1.8:done + 7.5]
set autoscale y
set ytics auto
plot run using ($1 * 1e6):2 with lines lw 1.5 title "SLOW", \
     run using ($1 * 1e6):18 with lines lw 1.5 title "FAST"

# TRIG around the pulses
set title ""
set ylabel "TRIG (V)"
set yrange [-0.2:vdd + 0.2]
plot run using ($1 * 1e6):4 with lines lw 1.5 title "TRIG"
unset multiplot
