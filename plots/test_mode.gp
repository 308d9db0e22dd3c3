set terminal pngcairo size 720,520 font "sans,10"
set output image
set multiplot layout 2,1 title "Test mode at tt, extracted OTA (signoff run signoff/gigquad.toml)"
set grid
set xrange [0:110]
unset key

set ylabel "OUTP - OUTN (V)"
set format x ""
plot runs.'/test/tt/test.txt' skip 1 using ($1*1e6):2 with lines lw 1

set xlabel "time (us)"
set format x "%g"
set ylabel "TEST, OSC\\_OUT (V)"
set yrange [-0.2:2.7]
set key top center horizontal
plot runs.'/test/tt/test.txt' skip 1 using ($1*1e6):4 with lines lw 2 dt 2 lc "black" title "TEST", \
     '' skip 1 using ($1*1e6):3 with lines lw 1 title "OSC\\_OUT"
unset multiplot
