v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=CMFB_CONTROL}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=BOOST}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=CASCODE_P}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=IBN}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ADAPT_OFF}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {sense pair a} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=reference_a}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sense pair a} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=reference_a}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {250 kOhm keeps the loop gain over the output swing} 880 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l12 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l13 sig_type=std_logic lab=reference_a}
T {0.4 pF, lead zero near the 1.2 MHz crossover} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l14 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} -20 200 0 1 {name=l15 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {tail 0.2 uA} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M4 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 0 {name=l18 sig_type=std_logic lab=reference_a}
C {devices/lab_pin.sym} 400 200 0 1 {name=l19 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 440 230 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 200 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {tail 0.2 uA} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=M5 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 0 1 {name=l23 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 860 230 0 0 {name=l24 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 860 200 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {sense pair b} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 200 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l26 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l27 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l28 sig_type=std_logic lab=reference_b}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {sense pair b} 1300 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l30 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 0 430 0 0 {name=l31 sig_type=std_logic lab=reference_b}
C {devices/lab_pin.sym} -20 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {250 kOhm keeps the loop gain over the output swing} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l33 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 420 430 0 0 {name=l34 sig_type=std_logic lab=reference_b}
T {0.4 pF, lead zero near the 1.2 MHz crossover} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=M7 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l35 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 820 400 0 1 {name=l36 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 860 430 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {tail 0.2 uA} 880 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=M8 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l39 sig_type=std_logic lab=reference_b}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l40 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {tail 0.2 uA} 1300 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M9 L=3 W=1.26 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 0 1 {name=l44 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 20 630 0 0 {name=l45 sig_type=std_logic lab=control_drain}
C {devices/lab_pin.sym} 20 600 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {one finger of the CMFB fold, ratio 5} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 0 {name=l47 sig_type=std_logic lab=control_drain}
C {devices/lab_pin.sym} 400 600 0 1 {name=l48 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 440 630 0 0 {name=l49 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 440 600 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {holds the diode at the fold drain voltage} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 600 0 0 {name=M11 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l51 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 820 600 0 1 {name=l52 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} 860 630 0 0 {name=l53 sig_type=std_logic lab=leg}
C {devices/lab_pin.sym} 860 600 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {opens in test mode} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=M12 L=2 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l55 sig_type=std_logic lab=leg}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l56 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {adaptive leg, 5 of 10 fingers times the fold ratio of 5} 1300 540 0 0 0.2 0.2 {}
