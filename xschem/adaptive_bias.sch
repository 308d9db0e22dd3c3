v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1400 -560 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -1400 -520 0 0 {name=p3 lab=BOOST}
C {devices/iopin.sym} -1400 -480 0 0 {name=p4 lab=IBN}
C {devices/ipin.sym} -1400 -440 0 0 {name=p5 lab=ADAPT_OFF}
C {devices/iopin.sym} -1400 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1400 -360 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -600 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -600 0 1 {name=l2 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} -280 -570 0 0 {name=l3 sig_type=std_logic lab=supply_p}
C {devices/lab_pin.sym} -280 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {opens in test mode, wide for a small drop at 1.62 V} -260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -400 0 0 {name=M2 L=16 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -430 0 0 {name=l5 sig_type=std_logic lab=supply_p}
C {devices/lab_pin.sym} -520 -400 0 1 {name=l6 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} -480 -370 0 0 {name=l7 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} -480 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {sense diode, long and four units for matching} -460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -400 0 0 {name=M3 L=16 W=2.2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l9 sig_type=std_logic lab=supply_p}
C {devices/lab_pin.sym} -320 -400 0 1 {name=l10 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l11 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {copy 1.1 to the boost diode sets the boost slope} -260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 0 {name=M4 L=16 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -430 0 0 {name=l13 sig_type=std_logic lab=supply_p}
C {devices/lab_pin.sym} -720 -400 0 1 {name=l14 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} -680 -370 0 0 {name=l15 sig_type=std_logic lab=return_p}
C {devices/lab_pin.sym} -680 -400 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {copy of the own sense current for its return} -660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -100 0 0 {name=M5 L=8 W=1.2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -130 0 0 {name=l17 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} -520 -100 0 1 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -480 -70 0 0 {name=l19 sig_type=std_logic lab=resistor_p}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {sense device, W sets the onset of the boost, two units for a common centroid} -460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 100 0 0 {name=R1 W=1 L=330 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 70 0 0 {name=l21 sig_type=std_logic lab=resistor_p}
C {devices/lab_pin.sym} -500 130 0 0 {name=l22 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} -520 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {3.2 x the pair resistor in the same width, so the boost slope follows it} -460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -100 0 0 {name=M6 L=2 W=6 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -130 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -920 -100 0 1 {name=l25 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -880 -70 0 0 {name=l26 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} -880 -100 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {follower of the other input, weak inversion, four units for matching} -860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 300 0 0 {name=M7 L=8 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 270 0 0 {name=l28 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} -920 300 0 1 {name=l29 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -880 330 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -880 300 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {follower bias 0.4 uA, long for matching} -860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=M8 L=4 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 270 0 0 {name=l32 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} -720 300 0 1 {name=l33 sig_type=std_logic lab=return_p}
C {devices/lab_pin.sym} -680 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 300 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {returns the own sense current, follower current stays fixed, L=4 for matching} -660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=M9 L=4 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 0 {name=l36 sig_type=std_logic lab=return_p}
C {devices/lab_pin.sym} -320 300 0 1 {name=l37 sig_type=std_logic lab=return_p}
C {devices/lab_pin.sym} -280 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {return diode} -260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M10 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -600 0 1 {name=l41 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l42 sig_type=std_logic lab=supply_n}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {opens in test mode, wide for a small drop at 1.62 V} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=M11 L=16 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l44 sig_type=std_logic lab=supply_n}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l45 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l46 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {sense diode, long and four units for matching} 540 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M12 L=16 W=2.2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l48 sig_type=std_logic lab=supply_n}
C {devices/lab_pin.sym} 280 -400 0 1 {name=l49 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l50 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {copy 1.1 to the boost diode sets the boost slope} 340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M13 L=16 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l52 sig_type=std_logic lab=supply_n}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l53 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l54 sig_type=std_logic lab=return_n}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {copy of the own sense current for its return} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=M14 L=8 W=1.2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l56 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l57 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l58 sig_type=std_logic lab=resistor_n}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {sense device, W sets the onset of the boost, two units for a common centroid} 540 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=R2 W=1 L=330 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l60 sig_type=std_logic lab=resistor_n}
C {devices/lab_pin.sym} 500 130 0 0 {name=l61 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 480 100 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {3.2 x the pair resistor in the same width, so the boost slope follows it} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=M15 L=2 W=6 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l64 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l65 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {follower of the other input, weak inversion, four units for matching} 940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M16 L=8 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l67 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 880 300 0 1 {name=l68 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 920 330 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 300 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {follower bias 0.4 uA, long for matching} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M17 L=4 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l71 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 680 300 0 1 {name=l72 sig_type=std_logic lab=return_n}
C {devices/lab_pin.sym} 720 330 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 300 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {returns the own sense current, follower current stays fixed, L=4 for matching} 740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M18 L=4 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l75 sig_type=std_logic lab=return_n}
C {devices/lab_pin.sym} 280 300 0 1 {name=l76 sig_type=std_logic lab=return_n}
C {devices/lab_pin.sym} 320 330 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {return diode} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 500 0 0 {name=M19 L=4 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 470 0 0 {name=l79 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} -120 500 0 1 {name=l80 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} -80 530 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 500 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {boost diode, 10 units, L=4 for matching of every boost copy} -60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l83 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 180 500 0 1 {name=l84 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} 220 530 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 500 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {holds the boost tails off in test mode} 240 440 0 0 0.2 0.2 {}
