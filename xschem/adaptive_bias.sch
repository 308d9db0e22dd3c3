v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=BOOST}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=IBN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ADAPT_OFF}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {follower on INN, wide for weak inversion} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=8 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {follower bias 0.4 uA, long for matching} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 L=2 W=10 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {returns the sense current, follower current stays constant} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 0 0 0 {name=M4 L=4 W=1.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=resistor_p}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {sense device, 4 um long for matching, W sets the onset of the boost} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=0.69 L=173 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=resistor_p}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} -20 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {80 kOhm sets the linear slope of the boost} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=M5 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 200 0 1 {name=l21 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 440 230 0 0 {name=l22 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 440 200 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {follower on INP, wide for weak inversion} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M6 L=8 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l24 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 820 200 0 1 {name=l25 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 860 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {follower bias 0.4 uA, long for matching} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=M7 L=2 W=10 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l28 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l29 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {returns the sense current, follower current stays constant} 1300 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M8 L=4 W=1.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l32 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -20 400 0 1 {name=l33 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 sig_type=std_logic lab=resistor_n}
C {devices/lab_pin.sym} 20 400 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {sense device, 4 um long for matching, W sets the onset of the boost} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 400 0 0 {name=R2 W=0.69 L=173 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l36 sig_type=std_logic lab=resistor_n}
C {devices/lab_pin.sym} 420 430 0 0 {name=l37 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 400 400 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {80 kOhm sets the linear slope of the boost} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 400 0 0 {name=M9 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 400 0 1 {name=l40 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} 860 430 0 0 {name=l41 sig_type=std_logic lab=diode_supply}
C {devices/lab_pin.sym} 860 400 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {opens in test mode, wide for a small drop at 1.62 V} 880 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 400 0 0 {name=M10 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l43 sig_type=std_logic lab=diode_supply}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l44 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l45 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {sense sum diode, long for matching} 1300 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M11 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 0 1 {name=l48 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=copy_supply}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {opens in test mode, matches the diode switch} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=M12 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 0 {name=l51 sig_type=std_logic lab=copy_supply}
C {devices/lab_pin.sym} 400 600 0 1 {name=l52 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 440 600 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {sense sum copy, long for matching} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=M13 L=2 W=10 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l55 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 820 600 0 1 {name=l56 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {boost diode, 10 fingers} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l59 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l60 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {holds the boost tails off in test mode} 1300 540 0 0 0.2 0.2 {}
