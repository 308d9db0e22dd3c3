v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=IBN}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=IBP}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=CMFB_CONTROL}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=BOOST}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=CASCODE_P}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, weak inversion up to 9 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M2 L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, weak inversion up to 9 uA} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R1 W=1 L=68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {22 kOhm, with 2/gm of 44 kOhm gives 15 uS} 880 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M3 L=4 W=4.5 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l12 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {fixed tail 1.8 uA, 9 fingers} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=4 W=4.5 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l16 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} -20 200 0 1 {name=l17 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {fixed tail 1.8 uA, 9 fingers} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M5 L=2 W=26 nf=26 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 0 {name=l20 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 400 200 0 1 {name=l21 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 440 230 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 200 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {boost tail, 2.6 x the sense sum} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M6 L=2 W=26 nf=26 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l24 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 820 200 0 1 {name=l25 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 860 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {boost tail, 2.6 x the sense sum} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 200 0 0 {name=M7 L=4 W=27 nf=27 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l29 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l30 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {fixed fold 5.4 uA, L=4 for output resistance} 1300 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M8 L=4 W=27 nf=27 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 400 0 1 {name=l33 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 20 400 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {fixed fold 5.4 uA, L=4 for output resistance} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 400 0 0 {name=M9 L=3 W=6.3 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 400 0 1 {name=l37 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 440 430 0 0 {name=l38 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 440 400 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {CMFB fold 2 uA plus the boost} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 400 0 0 {name=M10 L=3 W=6.3 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 400 0 1 {name=l41 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 860 430 0 0 {name=l42 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 860 400 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {CMFB fold 2 uA plus the boost} 880 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 400 0 0 {name=M11 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l44 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l45 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l46 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {cascode, wide to stay in weak inversion from 1 to 10 uA} 1300 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M12 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l48 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} -20 600 0 1 {name=l49 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {cascode, wide to stay in weak inversion from 1 to 10 uA} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 600 0 0 {name=M13 L=1 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 0 {name=l52 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 400 600 0 1 {name=l53 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} 440 630 0 0 {name=l54 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 440 600 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {LVT cascode leaves 0.25 V on the sink} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 600 0 0 {name=M14 L=1 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l56 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l57 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} 860 630 0 0 {name=l58 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 860 600 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {LVT cascode leaves 0.25 V on the sink} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=M15 L=4 W=14.5 nf=29 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l60 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l61 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {sink 5.5 uA, 1.2 x the 4.5 uA peak, one finger over the ratio for the low drain voltage} 1300 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M16 L=4 W=14.5 nf=29 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l64 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} -20 800 0 1 {name=l65 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {sink 5.5 uA, 1.2 x the 4.5 uA peak, one finger over the ratio for the low drain voltage} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M17 L=4 W=2.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 0 {name=l68 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 400 800 0 1 {name=l69 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 440 830 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 800 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {IBN diode, 0.2 uA a finger} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 800 0 0 {name=M18 L=4 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 800 0 1 {name=l73 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 860 830 0 0 {name=l74 sig_type=std_logic lab=ibp_drain}
C {devices/lab_pin.sym} 860 800 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {IBP diode, 0.2 uA a finger} 880 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 800 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l76 sig_type=std_logic lab=ibp_drain}
C {devices/lab_pin.sym} 1240 800 0 1 {name=l77 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l78 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {holds the diode at the fold drain voltage} 1300 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M20 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l80 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l81 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {0.2 uA for the PMOS cascode bias} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1000 0 0 {name=M21 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1000 0 1 {name=l85 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 440 1030 0 0 {name=l86 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {long diode sets 0.35 V across the fold} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1000 0 0 {name=M22 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l89 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l90 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {0.2 uA for the NMOS cascode bias} 880 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=M23 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 970 0 0 {name=l92 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l93 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} 1280 1030 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {long diode sets 0.25 V across the sink} 1300 940 0 0 0.2 0.2 {}
