# Slow-path output noise density at high gain, trim code 0, three corners
set terminal pngcairo size 800,480 font "sans,11"
set output out."/noise.png"
set logscale xy
set xrange [1e3:1e9]
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "SLOW noise density (nV/sqrt(Hz))"
set key top right
set grid
plot run."/noise/tt/noise_0.txt" using 1:($2*1e9) with lines lw 1.5 title "tt", \
     run."/noise/ss_cold/noise_0.txt" using 1:($2*1e9) with lines lw 1.5 title "ss\\_cold", \
     run."/noise/ff_hot/noise_0.txt" using 1:($2*1e9) with lines lw 1.5 title "ff\\_hot"
