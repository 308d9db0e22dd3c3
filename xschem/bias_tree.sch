v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -200 -370 0 0 {name=p2 lab=IBN1}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=IBN2}
C {devices/opin.sym} -200 -310 0 0 {name=p4 lab=IBN3}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=IBN4}
C {devices/opin.sym} -200 -250 0 0 {name=p6 lab=IBP1}
C {devices/opin.sym} -200 -220 0 0 {name=p7 lab=IBP2}
C {devices/opin.sym} -200 -190 0 0 {name=p8 lab=IBP3}
C {devices/opin.sym} -200 -160 0 0 {name=p9 lab=IBP4}
C {devices/opin.sym} -200 -130 0 0 {name=p10 lab=ICOMP}
C {devices/opin.sym} -200 -100 0 0 {name=p11 lab=IKICK}
C {devices/ipin.sym} -200 -70 0 0 {name=p12 lab=KICK}
C {devices/ipin.sym} -200 -40 0 0 {name=p13 lab=TEST_BIAS}
C {devices/iopin.sym} -200 -10 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MINPUT_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=INPUT_MID}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {twenty 0.5 uA units, long for matching, held near 100 mV in triode} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MINPUT_CASCODE_1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=INPUT_MID}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {four times stronger, so the lower device sits in triode and the stack needs one gate line} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MINPUT_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 lab=INPUT_MID}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MINPUT_CASCODE_2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=INPUT_MID}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MINPUT_3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=INPUT_MID}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MINPUT_CASCODE_3 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=IBIAS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=INPUT_MID}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MINPUT_4 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 lab=INPUT_MID}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MINPUT_CASCODE_4 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=IBIAS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=IBIAS}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=INPUT_MID}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MINPUT_5 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l33 lab=INPUT_MID}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 820 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MINPUT_CASCODE_5 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l37 lab=IBIAS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=IBIAS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l39 lab=INPUT_MID}
C {devices/lab_pin.sym} 820 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MINPUT_6 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 lab=INPUT_MID}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=IBIAS}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MINPUT_CASCODE_6 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l45 lab=IBIAS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 lab=IBIAS}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l47 lab=INPUT_MID}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MINPUT_7 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l49 lab=INPUT_MID}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l50 lab=IBIAS}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MINPUT_CASCODE_7 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l53 lab=IBIAS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l54 lab=IBIAS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l55 lab=INPUT_MID}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MINPUT_8 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l57 lab=INPUT_MID}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l58 lab=IBIAS}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MINPUT_CASCODE_8 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l61 lab=IBIAS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l62 lab=IBIAS}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l63 lab=INPUT_MID}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MINPUT_9 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l65 lab=INPUT_MID}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l66 lab=IBIAS}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MINPUT_CASCODE_9 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l69 lab=IBIAS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l70 lab=IBIAS}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l71 lab=INPUT_MID}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MINPUT_10 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l73 lab=INPUT_MID}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l74 lab=IBIAS}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MINPUT_CASCODE_10 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l77 lab=IBIAS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l78 lab=IBIAS}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l79 lab=INPUT_MID}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MINPUT_11 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l81 lab=INPUT_MID}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l82 lab=IBIAS}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MINPUT_CASCODE_11 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l85 lab=IBIAS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l86 lab=IBIAS}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l87 lab=INPUT_MID}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MINPUT_12 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l89 lab=INPUT_MID}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l90 lab=IBIAS}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MINPUT_CASCODE_12 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l93 lab=IBIAS}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l94 lab=IBIAS}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l95 lab=INPUT_MID}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MINPUT_13 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l97 lab=INPUT_MID}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l98 lab=IBIAS}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MINPUT_CASCODE_13 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l101 lab=IBIAS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l102 lab=IBIAS}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l103 lab=INPUT_MID}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MINPUT_14 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l105 lab=INPUT_MID}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l106 lab=IBIAS}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MINPUT_CASCODE_14 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l109 lab=IBIAS}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l110 lab=IBIAS}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l111 lab=INPUT_MID}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MINPUT_15 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l113 lab=INPUT_MID}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l114 lab=IBIAS}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MINPUT_CASCODE_15 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l117 lab=IBIAS}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l118 lab=IBIAS}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l119 lab=INPUT_MID}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MINPUT_16 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l121 lab=INPUT_MID}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l122 lab=IBIAS}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MINPUT_CASCODE_16 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l125 lab=IBIAS}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l126 lab=IBIAS}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l127 lab=INPUT_MID}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MINPUT_17 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l129 lab=INPUT_MID}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l130 lab=IBIAS}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MINPUT_CASCODE_17 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l133 lab=IBIAS}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l134 lab=IBIAS}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l135 lab=INPUT_MID}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MINPUT_18 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l137 lab=INPUT_MID}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l138 lab=IBIAS}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MINPUT_CASCODE_18 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l141 lab=IBIAS}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l142 lab=IBIAS}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l143 lab=INPUT_MID}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MINPUT_19 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l145 lab=INPUT_MID}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l146 lab=IBIAS}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MINPUT_CASCODE_19 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l149 lab=IBIAS}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l150 lab=IBIAS}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l151 lab=INPUT_MID}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MINPUT_20 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l153 lab=INPUT_MID}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l154 lab=IBIAS}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=MINPUT_CASCODE_20 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l157 lab=IBIAS}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l158 lab=IBIAS}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l159 lab=INPUT_MID}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MIBP1_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l161 lab=IBP1_MID}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l162 lab=IBIAS}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 4220 200 0 1 {name=l164 lab=VSS}
T {two input units, 1 uA} 4260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MIBP1_CASCODE_1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l165 lab=IBP1}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l166 lab=IBIAS}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l167 lab=IBP1_MID}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l168 lab=VSS}
T {input cascode unit, saturated above 0.3 V} 4260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=MIBP1_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 170 0 1 {name=l169 lab=IBP1_MID}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l170 lab=IBIAS}
C {devices/lab_pin.sym} 4420 230 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 4420 200 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=MIBP1_CASCODE_2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l173 lab=IBP1}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l174 lab=IBIAS}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l175 lab=IBP1_MID}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MIBP2_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l177 lab=IBP2_MID}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l178 lab=IBIAS}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l180 lab=VSS}
T {two input units, 1 uA} 4860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MIBP2_CASCODE_1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l181 lab=IBP2}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l182 lab=IBIAS}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l183 lab=IBP2_MID}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l184 lab=VSS}
T {input cascode unit, saturated above 0.3 V} 4860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 200 0 0 {name=MIBP2_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 170 0 1 {name=l185 lab=IBP2_MID}
C {devices/lab_pin.sym} 4980 200 0 0 {name=l186 lab=IBIAS}
C {devices/lab_pin.sym} 5020 230 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 5020 200 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 0 0 0 {name=MIBP2_CASCODE_2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=l189 lab=IBP2}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l190 lab=IBIAS}
C {devices/lab_pin.sym} 5020 30 0 1 {name=l191 lab=IBP2_MID}
C {devices/lab_pin.sym} 5020 0 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 200 0 0 {name=MIBP4_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 170 0 1 {name=l193 lab=IBP4_MID}
C {devices/lab_pin.sym} 5380 200 0 0 {name=l194 lab=IBIAS}
C {devices/lab_pin.sym} 5420 230 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 5420 200 0 1 {name=l196 lab=VSS}
T {two input units, 1 uA} 5460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=MIBP4_CASCODE_1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=l197 lab=IBP4}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l198 lab=IBIAS}
C {devices/lab_pin.sym} 5420 30 0 1 {name=l199 lab=IBP4_MID}
C {devices/lab_pin.sym} 5420 0 0 1 {name=l200 lab=VSS}
T {input cascode unit, saturated above 0.3 V} 5460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 200 0 0 {name=MIBP4_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 170 0 1 {name=l201 lab=IBP4_MID}
C {devices/lab_pin.sym} 5580 200 0 0 {name=l202 lab=IBIAS}
C {devices/lab_pin.sym} 5620 230 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 5620 200 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=MIBP4_CASCODE_2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l205 lab=IBP4}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l206 lab=IBIAS}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l207 lab=IBP4_MID}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6800 200 0 0 {name=MREFERENCE_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 170 0 1 {name=l225 lab=REFERENCE_MID}
C {devices/lab_pin.sym} 6780 200 0 0 {name=l226 lab=IBIAS}
C {devices/lab_pin.sym} 6820 230 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 6820 200 0 1 {name=l228 lab=VSS}
T {1 uA into the pmos bank} 6860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 0 0 0 {name=MREFERENCE_CASCODE_1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 -30 0 1 {name=l229 lab=PBIAS}
C {devices/lab_pin.sym} 6780 0 0 0 {name=l230 lab=IBIAS}
C {devices/lab_pin.sym} 6820 30 0 1 {name=l231 lab=REFERENCE_MID}
C {devices/lab_pin.sym} 6820 0 0 1 {name=l232 lab=VSS}
T {input cascode unit} 6860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 200 0 0 {name=MREFERENCE_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 170 0 1 {name=l233 lab=REFERENCE_MID}
C {devices/lab_pin.sym} 6980 200 0 0 {name=l234 lab=IBIAS}
C {devices/lab_pin.sym} 7020 230 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 7020 200 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7000 0 0 0 {name=MREFERENCE_CASCODE_2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=l237 lab=PBIAS}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l238 lab=IBIAS}
C {devices/lab_pin.sym} 7020 30 0 1 {name=l239 lab=REFERENCE_MID}
C {devices/lab_pin.sym} 7020 0 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7400 200 0 0 {name=MKICK_REFERENCE L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 170 0 1 {name=l241 lab=KICK_REFERENCE_MID}
C {devices/lab_pin.sym} 7380 200 0 0 {name=l242 lab=IBIAS}
C {devices/lab_pin.sym} 7420 230 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 7420 200 0 1 {name=l244 lab=VSS}
T {0.5 uA into the kick diode} 7460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 0 0 0 {name=MKICK_REFERENCE_CASCODE L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 -30 0 1 {name=l245 lab=KICK_BIAS}
C {devices/lab_pin.sym} 7380 0 0 0 {name=l246 lab=IBIAS}
C {devices/lab_pin.sym} 7420 30 0 1 {name=l247 lab=KICK_REFERENCE_MID}
C {devices/lab_pin.sym} 7420 0 0 1 {name=l248 lab=VSS}
T {input cascode unit} 7460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPMOS_INPUT_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l250 lab=PBIAS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l251 lab=PMOS_INPUT_MID}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l252 lab=VDD}
T {two 0.5 uA units, long for matching} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPMOS_INPUT_CASCODE_1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l253 lab=PMOS_INPUT_MID}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l254 lab=PBIAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l255 lab=PBIAS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l256 lab=VDD}
T {four times stronger, as in the nmos bank} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPMOS_INPUT_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l258 lab=PBIAS}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l259 lab=PMOS_INPUT_MID}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPMOS_INPUT_CASCODE_2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l261 lab=PMOS_INPUT_MID}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l262 lab=PBIAS}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l263 lab=PBIAS}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MIBN1_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l266 lab=PBIAS}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l267 lab=IBN1_MID}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l268 lab=VDD}
T {two pmos units, 1 uA} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MIBN1_CASCODE_1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l269 lab=IBN1_MID}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l270 lab=PBIAS}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l271 lab=IBN1}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l272 lab=VDD}
T {cascode unit, saturated up to VDD - 0.3 V} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MIBN1_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l274 lab=PBIAS}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l275 lab=IBN1_MID}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MIBN1_CASCODE_2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l277 lab=IBN1_MID}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l278 lab=PBIAS}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l279 lab=IBN1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MIBN2_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l282 lab=PBIAS}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l283 lab=IBN2_MID}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l284 lab=VDD}
T {two pmos units, 1 uA} 1260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MIBN2_CASCODE_1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l285 lab=IBN2_MID}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l286 lab=PBIAS}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l287 lab=IBN2}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l288 lab=VDD}
T {cascode unit, saturated up to VDD - 0.3 V} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MIBN2_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l290 lab=PBIAS}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l291 lab=IBN2_MID}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l292 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MIBN2_CASCODE_2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l293 lab=IBN2_MID}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l294 lab=PBIAS}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l295 lab=IBN2}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MIBN4_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l298 lab=PBIAS}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l299 lab=IBN4_MID}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l300 lab=VDD}
T {two pmos units, 1 uA} 1860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MIBN4_CASCODE_1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l301 lab=IBN4_MID}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l302 lab=PBIAS}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l303 lab=IBN4}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l304 lab=VDD}
T {cascode unit, saturated up to VDD - 0.3 V} 1860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MIBN4_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l306 lab=PBIAS}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l307 lab=IBN4_MID}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MIBN4_CASCODE_2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l309 lab=IBN4_MID}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l310 lab=PBIAS}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l311 lab=IBN4}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MCOMPARATOR_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l330 lab=PBIAS}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l331 lab=COMPARATOR_MID}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l332 lab=VDD}
T {two pmos units, 1 uA} 3260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MCOMPARATOR_CASCODE_1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l333 lab=COMPARATOR_MID}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l334 lab=PBIAS}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l335 lab=ICOMP}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l336 lab=VDD}
T {cascode unit} 3260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -400 0 0 {name=MCOMPARATOR_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l338 lab=PBIAS}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l339 lab=COMPARATOR_MID}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l340 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=MCOMPARATOR_CASCODE_2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=l341 lab=COMPARATOR_MID}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l342 lab=PBIAS}
C {devices/lab_pin.sym} 3420 -170 0 1 {name=l343 lab=ICOMP}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l344 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -600 0 0 {name=MKICK_DIODE_1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -630 0 1 {name=l345 lab=VDD}
C {devices/lab_pin.sym} 3780 -600 0 0 {name=l346 lab=KICK_BIAS}
C {devices/lab_pin.sym} 3820 -570 0 1 {name=l347 lab=KICK_BIAS}
C {devices/lab_pin.sym} 3820 -600 0 1 {name=l348 lab=VDD}
T {wide diode of its own keeps the kick device in weak inversion, so it stays saturated 100 mV below VDD} 3860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -600 0 0 {name=MKICK_DIODE_2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -630 0 1 {name=l349 lab=VDD}
C {devices/lab_pin.sym} 3980 -600 0 0 {name=l350 lab=KICK_BIAS}
C {devices/lab_pin.sym} 4020 -570 0 1 {name=l351 lab=KICK_BIAS}
C {devices/lab_pin.sym} 4020 -600 0 1 {name=l352 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -600 0 0 {name=MKICK_DIODE_3 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -630 0 1 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l354 lab=KICK_BIAS}
C {devices/lab_pin.sym} 4220 -570 0 1 {name=l355 lab=KICK_BIAS}
C {devices/lab_pin.sym} 4220 -600 0 1 {name=l356 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -600 0 0 {name=MKICK_DIODE_4 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -630 0 1 {name=l357 lab=VDD}
C {devices/lab_pin.sym} 4380 -600 0 0 {name=l358 lab=KICK_BIAS}
C {devices/lab_pin.sym} 4420 -570 0 1 {name=l359 lab=KICK_BIAS}
C {devices/lab_pin.sym} 4420 -600 0 1 {name=l360 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -600 0 0 {name=MKICK_DIODE_5 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -630 0 1 {name=l361 lab=VDD}
C {devices/lab_pin.sym} 4580 -600 0 0 {name=l362 lab=KICK_BIAS}
C {devices/lab_pin.sym} 4620 -570 0 1 {name=l363 lab=KICK_BIAS}
C {devices/lab_pin.sym} 4620 -600 0 1 {name=l364 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -600 0 0 {name=MKICK_1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -630 0 1 {name=l365 lab=VDD}
C {devices/lab_pin.sym} 4780 -600 0 0 {name=l366 lab=KICK_BIAS}
C {devices/lab_pin.sym} 4820 -570 0 1 {name=l367 lab=KICK_SOURCE}
C {devices/lab_pin.sym} 4820 -600 0 1 {name=l368 lab=VDD}
T {three units against five give 0.3 uA} 4860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -600 0 0 {name=MKICK_2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -630 0 1 {name=l369 lab=VDD}
C {devices/lab_pin.sym} 4980 -600 0 0 {name=l370 lab=KICK_BIAS}
C {devices/lab_pin.sym} 5020 -570 0 1 {name=l371 lab=KICK_SOURCE}
C {devices/lab_pin.sym} 5020 -600 0 1 {name=l372 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -600 0 0 {name=MKICK_3 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -630 0 1 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 5180 -600 0 0 {name=l374 lab=KICK_BIAS}
C {devices/lab_pin.sym} 5220 -570 0 1 {name=l375 lab=KICK_SOURCE}
C {devices/lab_pin.sym} 5220 -600 0 1 {name=l376 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 -600 0 0 {name=MKICK_OUTPUT L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6220 -630 0 1 {name=l377 lab=KICK_SOURCE}
C {devices/lab_pin.sym} 6180 -600 0 0 {name=l378 lab=KICK_N}
C {devices/lab_pin.sym} 6220 -570 0 1 {name=l379 lab=IKICK}
C {devices/lab_pin.sym} 6220 -600 0 1 {name=l380 lab=VDD}
T {LVT, passes the filter node down to 0.6 V} 6260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6600 -600 0 0 {name=MKICK_DUMP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6620 -630 0 1 {name=l381 lab=KICK_SOURCE}
C {devices/lab_pin.sym} 6580 -600 0 0 {name=l382 lab=KICK}
C {devices/lab_pin.sym} 6620 -570 0 1 {name=l383 lab=VSS}
C {devices/lab_pin.sym} 6620 -600 0 1 {name=l384 lab=VDD}
T {dump keeps the source settled while the kick is off} 6660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -900 0 0 {name=MTEST_BIAS_INVERTER_P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l385 lab=VDD}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l386 lab=TEST_BIAS}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l387 lab=TEST_BIAS_N}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l388 lab=VDD}
T {minimum inverter, HVT for low leakage at ff_hot} 60 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -750 0 0 {name=MTEST_BIAS_INVERTER_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l389 lab=TEST_BIAS_N}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l390 lab=TEST_BIAS}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l392 lab=VSS}
T {minimum inverter} 60 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -900 0 0 {name=MKICK_INVERTER_P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l394 lab=KICK}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l395 lab=KICK_N}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l396 lab=VDD}
T {minimum inverter, HVT for low leakage at ff_hot} 460 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -750 0 0 {name=MKICK_INVERTER_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l397 lab=KICK_N}
C {devices/lab_pin.sym} 380 -750 0 0 {name=l398 lab=KICK}
C {devices/lab_pin.sym} 420 -720 0 1 {name=l399 lab=VSS}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l400 lab=VSS}
T {minimum inverter} 460 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -900 0 0 {name=MIBP3_PASS_N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l401 lab=IBIAS}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l402 lab=TEST_BIAS_N}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l403 lab=IBP3_HALF_GATE}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l404 lab=VSS}
T {standard threshold and long, since LVT leakage at ff_hot pulls the bias lines} 860 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MIBP3_PASS_P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l405 lab=IBIAS}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l406 lab=TEST_BIAS}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l407 lab=IBP3_HALF_GATE}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l408 lab=VDD}
T {as the nmos pass} 1260 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -900 0 0 {name=MIBP3_OFF L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l409 lab=IBP3_HALF_GATE}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l410 lab=TEST_BIAS}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 1620 -900 0 1 {name=l412 lab=VSS}
T {turns the half leg off, long for low leakage} 1660 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -900 0 0 {name=MIBN3_PASS_N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l413 lab=PBIAS}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l414 lab=TEST_BIAS_N}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l415 lab=IBN3_HALF_GATE}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l416 lab=VSS}
T {as the IBP3 pass} 2060 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=MIBN3_PASS_P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l417 lab=PBIAS}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l418 lab=TEST_BIAS}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l419 lab=IBN3_HALF_GATE}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l420 lab=VDD}
T {as the IBP3 pass} 2460 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -900 0 0 {name=MIBN3_OFF L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -930 0 1 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l422 lab=TEST_BIAS_N}
C {devices/lab_pin.sym} 2820 -870 0 1 {name=l423 lab=IBN3_HALF_GATE}
C {devices/lab_pin.sym} 2820 -900 0 1 {name=l424 lab=VDD}
T {turns the half leg off, long for low leakage} 2860 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1000 0 0 {name=MIBP3_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 970 0 1 {name=l425 lab=IBP3_UNIT_A}
C {devices/lab_pin.sym} 5980 1000 0 0 {name=l426 lab=IBIAS}
C {devices/lab_pin.sym} 6020 1030 0 1 {name=l427 lab=VSS}
C {devices/lab_pin.sym} 6020 1000 0 1 {name=l428 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 800 0 0 {name=MIBP3_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 770 0 1 {name=l429 lab=IBP3_MID}
C {devices/lab_pin.sym} 5980 800 0 0 {name=l430 lab=IBIAS}
C {devices/lab_pin.sym} 6020 830 0 1 {name=l431 lab=IBP3_UNIT_A}
C {devices/lab_pin.sym} 6020 800 0 1 {name=l432 lab=VSS}
T {fixed half of IBP3 as two strings of two units in series, which keeps one unit's current on four times the area, since this half alone carries the test current} 6060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 1000 0 0 {name=MIBP3_3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 970 0 1 {name=l433 lab=IBP3_UNIT_B}
C {devices/lab_pin.sym} 6380 1000 0 0 {name=l434 lab=IBIAS}
C {devices/lab_pin.sym} 6420 1030 0 1 {name=l435 lab=VSS}
C {devices/lab_pin.sym} 6420 1000 0 1 {name=l436 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6400 800 0 0 {name=MIBP3_4 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 770 0 1 {name=l437 lab=IBP3_MID}
C {devices/lab_pin.sym} 6380 800 0 0 {name=l438 lab=IBIAS}
C {devices/lab_pin.sym} 6420 830 0 1 {name=l439 lab=IBP3_UNIT_B}
C {devices/lab_pin.sym} 6420 800 0 1 {name=l440 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 600 0 0 {name=MIBP3_CASCODE L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 570 0 1 {name=l441 lab=IBP3}
C {devices/lab_pin.sym} 5980 600 0 0 {name=l442 lab=IBIAS}
C {devices/lab_pin.sym} 6020 630 0 1 {name=l443 lab=IBP3_MID}
C {devices/lab_pin.sym} 6020 600 0 1 {name=l444 lab=VSS}
T {input cascode unit} 6060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 1000 0 0 {name=MIBP3_HALF_1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 970 0 1 {name=l445 lab=IBP3_HALF_UNIT_A}
C {devices/lab_pin.sym} 6780 1000 0 0 {name=l446 lab=IBP3_HALF_GATE}
C {devices/lab_pin.sym} 6820 1030 0 1 {name=l447 lab=VSS}
C {devices/lab_pin.sym} 6820 1000 0 1 {name=l448 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6800 800 0 0 {name=MIBP3_HALF_2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 770 0 1 {name=l449 lab=IBP3_HALF_MID}
C {devices/lab_pin.sym} 6780 800 0 0 {name=l450 lab=IBP3_HALF_GATE}
C {devices/lab_pin.sym} 6820 830 0 1 {name=l451 lab=IBP3_HALF_UNIT_A}
C {devices/lab_pin.sym} 6820 800 0 1 {name=l452 lab=VSS}
T {switched half, drawn as the fixed half so that the two track} 6860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 1000 0 0 {name=MIBP3_HALF_3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 970 0 1 {name=l453 lab=IBP3_HALF_UNIT_B}
C {devices/lab_pin.sym} 7180 1000 0 0 {name=l454 lab=IBP3_HALF_GATE}
C {devices/lab_pin.sym} 7220 1030 0 1 {name=l455 lab=VSS}
C {devices/lab_pin.sym} 7220 1000 0 1 {name=l456 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7200 800 0 0 {name=MIBP3_HALF_4 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 770 0 1 {name=l457 lab=IBP3_HALF_MID}
C {devices/lab_pin.sym} 7180 800 0 0 {name=l458 lab=IBP3_HALF_GATE}
C {devices/lab_pin.sym} 7220 830 0 1 {name=l459 lab=IBP3_HALF_UNIT_B}
C {devices/lab_pin.sym} 7220 800 0 1 {name=l460 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6800 600 0 0 {name=MIBP3_HALF_CASCODE L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 570 0 1 {name=l461 lab=IBP3}
C {devices/lab_pin.sym} 6780 600 0 0 {name=l462 lab=IBP3_HALF_GATE}
C {devices/lab_pin.sym} 6820 630 0 1 {name=l463 lab=IBP3_HALF_MID}
C {devices/lab_pin.sym} 6820 600 0 1 {name=l464 lab=VSS}
T {gate follows the half-leg switch} 6860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1500 0 0 {name=MIBN3_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1530 0 1 {name=l465 lab=VDD}
C {devices/lab_pin.sym} 2380 -1500 0 0 {name=l466 lab=PBIAS}
C {devices/lab_pin.sym} 2420 -1470 0 1 {name=l467 lab=IBN3_UNIT_A}
C {devices/lab_pin.sym} 2420 -1500 0 1 {name=l468 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1300 0 0 {name=MIBN3_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1330 0 1 {name=l469 lab=IBN3_UNIT_A}
C {devices/lab_pin.sym} 2380 -1300 0 0 {name=l470 lab=PBIAS}
C {devices/lab_pin.sym} 2420 -1270 0 1 {name=l471 lab=IBN3_MID}
C {devices/lab_pin.sym} 2420 -1300 0 1 {name=l472 lab=VDD}
T {fixed half of IBN3, drawn as that of IBP3} 2460 -1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1500 0 0 {name=MIBN3_3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1530 0 1 {name=l473 lab=VDD}
C {devices/lab_pin.sym} 2780 -1500 0 0 {name=l474 lab=PBIAS}
C {devices/lab_pin.sym} 2820 -1470 0 1 {name=l475 lab=IBN3_UNIT_B}
C {devices/lab_pin.sym} 2820 -1500 0 1 {name=l476 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1300 0 0 {name=MIBN3_4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1330 0 1 {name=l477 lab=IBN3_UNIT_B}
C {devices/lab_pin.sym} 2780 -1300 0 0 {name=l478 lab=PBIAS}
C {devices/lab_pin.sym} 2820 -1270 0 1 {name=l479 lab=IBN3_MID}
C {devices/lab_pin.sym} 2820 -1300 0 1 {name=l480 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1100 0 0 {name=MIBN3_CASCODE L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1130 0 1 {name=l481 lab=IBN3_MID}
C {devices/lab_pin.sym} 2380 -1100 0 0 {name=l482 lab=PBIAS}
C {devices/lab_pin.sym} 2420 -1070 0 1 {name=l483 lab=IBN3}
C {devices/lab_pin.sym} 2420 -1100 0 1 {name=l484 lab=VDD}
T {cascode unit} 2460 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1500 0 0 {name=MIBN3_HALF_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -1530 0 1 {name=l485 lab=VDD}
C {devices/lab_pin.sym} 3180 -1500 0 0 {name=l486 lab=IBN3_HALF_GATE}
C {devices/lab_pin.sym} 3220 -1470 0 1 {name=l487 lab=IBN3_HALF_UNIT_A}
C {devices/lab_pin.sym} 3220 -1500 0 1 {name=l488 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1300 0 0 {name=MIBN3_HALF_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -1330 0 1 {name=l489 lab=IBN3_HALF_UNIT_A}
C {devices/lab_pin.sym} 3180 -1300 0 0 {name=l490 lab=IBN3_HALF_GATE}
C {devices/lab_pin.sym} 3220 -1270 0 1 {name=l491 lab=IBN3_HALF_MID}
C {devices/lab_pin.sym} 3220 -1300 0 1 {name=l492 lab=VDD}
T {switched half, drawn as the fixed half so that the two track} 3260 -1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1500 0 0 {name=MIBN3_HALF_3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -1530 0 1 {name=l493 lab=VDD}
C {devices/lab_pin.sym} 3580 -1500 0 0 {name=l494 lab=IBN3_HALF_GATE}
C {devices/lab_pin.sym} 3620 -1470 0 1 {name=l495 lab=IBN3_HALF_UNIT_B}
C {devices/lab_pin.sym} 3620 -1500 0 1 {name=l496 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1300 0 0 {name=MIBN3_HALF_4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -1330 0 1 {name=l497 lab=IBN3_HALF_UNIT_B}
C {devices/lab_pin.sym} 3580 -1300 0 0 {name=l498 lab=IBN3_HALF_GATE}
C {devices/lab_pin.sym} 3620 -1270 0 1 {name=l499 lab=IBN3_HALF_MID}
C {devices/lab_pin.sym} 3620 -1300 0 1 {name=l500 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1100 0 0 {name=MIBN3_HALF_CASCODE L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -1130 0 1 {name=l501 lab=IBN3_HALF_MID}
C {devices/lab_pin.sym} 3180 -1100 0 0 {name=l502 lab=IBN3_HALF_GATE}
C {devices/lab_pin.sym} 3220 -1070 0 1 {name=l503 lab=IBN3}
C {devices/lab_pin.sym} 3220 -1100 0 1 {name=l504 lab=VDD}
T {gate follows the half-leg switch} 3260 -1110 0 0 0.2 0.2 {}
