v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MBIAS L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {diode for the 1 uA from the tree, long for matching} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MTAIL_1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=TAIL_GATE}
C {devices/lab_pin.sym} 420 430 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l8 lab=VSS}
T {two diode units give a 2 uA tail for the 100 ns delay} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MTAIL_2 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 580 400 0 0 {name=l10 lab=TAIL_GATE}
C {devices/lab_pin.sym} 620 430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l12 lab=VSS}
T {second tail unit} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MINPUT_P L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 lab=LEFT}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {LVT, so the tail keeps its headroom at VCM - 150 mV in ss_cold} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MINPUT_N L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 lab=RIGHT}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 820 230 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 lab=VSS}
T {matches MINPUT_P} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MLOAD_LEFT L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=LEFT}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=LEFT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=VDD}
T {diode load, short for speed} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MLOAD_RIGHT L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=RIGHT}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 lab=RIGHT}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 lab=VDD}
T {matches MLOAD_LEFT} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MCROSS_LEFT L=0.5 W=3.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l30 lab=RIGHT}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l31 lab=LEFT}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l32 lab=VDD}
T {1.6 times the diode sets about 15 mV of hysteresis} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MCROSS_RIGHT L=0.5 W=3.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 lab=LEFT}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l35 lab=RIGHT}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l36 lab=VDD}
T {matches MCROSS_LEFT} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSTAGE_LEFT L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 lab=LEFT}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l39 lab=MIRROR}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l40 lab=VDD}
T {copies the diode current} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MSTAGE_RIGHT L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 lab=RIGHT}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 lab=STAGE}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 lab=VDD}
T {matches MSTAGE_LEFT} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MMIRROR_DIODE L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l45 lab=MIRROR}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 lab=MIRROR}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
T {half the pmos strength, so STAGE pulls hard} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MMIRROR L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l49 lab=STAGE}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l50 lab=MIRROR}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l52 lab=VSS}
T {matches the mirror diode} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=MOUTPUT_P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l54 lab=STAGE}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l56 lab=VDD}
T {HVT, since a standard pmos leaks 37 nA at ff_hot with EN low} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MOUTPUT_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l58 lab=STAGE}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l60 lab=VSS}
T {minimum inverter} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -600 0 0 {name=MENABLE_P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l63 lab=EN_N}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l64 lab=VDD}
T {minimum inverter, HVT for low leakage} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MENABLE_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l65 lab=EN_N}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l66 lab=EN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l68 lab=VSS}
T {minimum inverter} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MPASS_N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l69 lab=IBIAS}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l70 lab=EN}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l71 lab=TAIL_GATE}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l72 lab=VSS}
T {standard threshold and long to keep leakage off the bias line} 460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MPASS_P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l73 lab=IBIAS}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l74 lab=EN_N}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l75 lab=TAIL_GATE}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l76 lab=VDD}
T {as the nmos pass} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MTAIL_OFF L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l77 lab=TAIL_GATE}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l78 lab=EN_N}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l80 lab=VSS}
T {turns the tail off, long for low leakage} 1260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MLEFT_OFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l82 lab=EN}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l83 lab=LEFT}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l84 lab=VDD}
T {parks both stages so the inverter draws nothing} 1660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MRIGHT_OFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l86 lab=EN}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l87 lab=RIGHT}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l88 lab=VDD}
T {as MLEFT_OFF} 2060 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=MSTAGE_OFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l90 lab=EN}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l91 lab=STAGE}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l92 lab=VDD}
T {holds OUT low} 2460 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=CwLEFT m=1 value=1f}
C {devices/lab_pin.sym} 0 770 0 1 {name=l93 lab=LEFT}
C {devices/lab_pin.sym} 0 830 0 1 {name=l94 lab=VSS}
T {wire estimate} 60 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 800 0 0 {name=CwRIGHT m=1 value=1f}
C {devices/lab_pin.sym} 200 770 0 1 {name=l95 lab=RIGHT}
C {devices/lab_pin.sym} 200 830 0 1 {name=l96 lab=VSS}
T {wire estimate} 260 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 800 0 0 {name=CwSTAGE m=1 value=1f}
C {devices/lab_pin.sym} 400 770 0 1 {name=l97 lab=STAGE}
C {devices/lab_pin.sym} 400 830 0 1 {name=l98 lab=VSS}
T {wire estimate} 460 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 800 0 0 {name=CwOUT m=1 value=2f}
C {devices/lab_pin.sym} 600 770 0 1 {name=l99 lab=OUT}
C {devices/lab_pin.sym} 600 830 0 1 {name=l100 lab=VSS}
T {wire estimate to the buffer} 660 790 0 0 0.2 0.2 {}
