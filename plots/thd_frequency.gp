set terminal pngcairo size 720,460 font "sans,10"
set output image
set title "THD against frequency at 600 mVpp (make curves)"
set logscale x
set xlabel "frequency (kHz)"
set ylabel "THD (dB)"
set xrange [1:250]
set yrange [-90:-10]
set grid
set key top left opaque

set arrow from 1,-40 to 250,-40 nohead dt 2 lc "black"
set label "-40 dB" at 1.1,-38

plot curves.'/tt_frequency.txt' skip 1 using 1:2 with lines lw 2 lc 1 title "model filter, tt (model\\_curves)", \
     curves.'/ss_cold_frequency.txt' skip 1 using 1:2 with lines lw 2 lc 2 title "model filter, ss\\_cold (model\\_curves)", \
     curves.'/ff_hot_frequency.txt' skip 1 using 1:2 with lines lw 2 lc 3 title "model filter, ff\\_hot (model\\_curves)", \
     curves.'/tt_transistor.txt' skip 1 using 1:2 with points pt 7 ps 1.2 lc 1 title "extracted OTA, tt (thd tone benches)", \
     curves.'/ss_cold_transistor.txt' skip 1 using 1:2 with points pt 5 ps 1.2 lc 2 title "extracted OTA, ss\\_cold (thd tone benches)", \
     curves.'/ff_hot_transistor.txt' skip 1 using 1:2 with points pt 9 ps 1.2 lc 3 title "extracted OTA, ff\\_hot (thd tone benches)"
