set terminal pngcairo size 720,460 font "sans,10"
set output image
set title "THD against amplitude at 5 kHz, model filter (make curves)"
set xlabel "differential input (mVpp)"
set ylabel "THD (dB)"
set xrange [100:900]
set yrange [-120:-20]
set grid
set key top left opaque

# the specification's limit at 600 mVpp
set arrow from 100,-40 to 900,-40 nohead dt 2 lc "black"
set label "-40 dB" at 820,-37
set arrow from 700,-120 to 700,-20 nohead dt 3 lw 2 lc "gray40"
set label "edge of the fitted range" at 705,-115 textcolor "gray40"

plot curves.'/tt_amplitude.txt' skip 1 using 1:2 with linespoints lw 2 title "tt", \
     curves.'/ss_cold_amplitude.txt' skip 1 using 1:2 with linespoints lw 2 title "ss\\_cold", \
     curves.'/ff_hot_amplitude.txt' skip 1 using 1:2 with linespoints lw 2 title "ff\\_hot"
