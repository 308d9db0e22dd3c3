set terminal pngcairo size 720,460 font "sans,10"
set output image
set title "Frequency response, extracted OTA (signoff run signoff/gigquad.toml)"
set logscale x
set format x "10^{%L}"
set xrange [1e3:1e7]
set yrange [-50:5]
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set grid
set key bottom left

# ideal second-order Butterworth at the nominal cutoff
cutoff = 500e3
butterworth(f) = -10*log10(1 + (f/cutoff)**4)

plot runs.'/ac/tt/ac.txt' skip 1 using 1:2 with lines lw 2 title "tt", \
     runs.'/ac/ss_cold/ac.txt' skip 1 using 1:2 with lines lw 2 title "ss\\_cold", \
     runs.'/ac/ff_hot/ac.txt' skip 1 using 1:2 with lines lw 2 title "ff\\_hot", \
     butterworth(x) with lines dt 2 lc "black" title "Butterworth, 500 kHz"
