# Slow pulses of 1, 3 and 10 pe at high gain, three corners
set terminal pngcairo size 800,480 font "sans,11"
set output out."/pulses.png"
set xlabel "time from the charge (ns)"
set ylabel "SLOW above its baseline (mV)"
set xrange [-50:700]
set key top right
set grid
plot for [corner in "tt ss_cold ff_hot"] for [column=2:4] data."/pulses_".corner.".dat" \
    using 1:column with lines lw 1.5 dashtype (corner eq "tt" ? 1 : corner eq "ss_cold" ? 2 : 3) \
    linecolor column-1 title (column==2 ? corner : "")
