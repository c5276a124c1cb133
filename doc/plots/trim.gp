# Trim DAC transfer at the preamplifier reference, three corners
set terminal pngcairo size 800,480 font "sans,11"
set output out."/trim.png"
set xlabel "trim code"
set ylabel "preamplifier reference (V)"
set xrange [0:255]
set key top left
set grid
plot run."/trim/tt/trim.txt" using 1:2 with lines lw 1.5 title "tt", \
     run."/trim/ss_cold/trim.txt" using 1:2 with lines lw 1.5 title "ss\\_cold", \
     run."/trim/ff_hot/trim.txt" using 1:2 with lines lw 1.5 title "ff\\_hot"
