set terminal pngcairo size 720,460 font "sans,10"
set output image
set title "THD against frequency at 600 mVpp, model filter (make curves)"
set logscale x
set xlabel "frequency (kHz)"
set ylabel "THD (dB)"
set xrange [1:200]
set yrange [-80:-30]
set grid
set key bottom left

set arrow from 1,-40 to 200,-40 nohead dt 2 lc "black"
set label "-40 dB" at 1.1,-38

plot curves.'/tt_frequency.txt' skip 1 using 1:2 with linespoints lw 2 title "tt", \
     curves.'/ss_cold_frequency.txt' skip 1 using 1:2 with linespoints lw 2 title "ss\\_cold", \
     curves.'/ff_hot_frequency.txt' skip 1 using 1:2 with linespoints lw 2 title "ff\\_hot"
