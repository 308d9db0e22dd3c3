v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1200 -560 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -1200 -520 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -1200 -480 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -1200 -440 0 0 {name=p5 lab=IBN}
C {devices/iopin.sym} -1200 -400 0 0 {name=p6 lab=IBP}
C {devices/ipin.sym} -1200 -360 0 0 {name=p7 lab=CMFB_CONTROL}
C {devices/ipin.sym} -1200 -320 0 0 {name=p8 lab=BOOST}
C {devices/opin.sym} -1200 -280 0 0 {name=p9 lab=CASCODE_P}
C {devices/iopin.sym} -1200 -240 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -1200 -200 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -400 0 0 {name=M8 L=4 W=1 nf=1 mult=26 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -400 0 1 {name=l2 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l3 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {fixed fold 5.2 uA, L=4 for output resistance} -360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -400 0 0 {name=M10 L=3 W=1.26 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -140 -430 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l6 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} -140 -370 0 0 {name=l7 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} -140 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {CMFB fold 2 uA at mid range} -120 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -400 0 0 {name=M9 L=3 W=1.26 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -430 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -400 0 1 {name=l10 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l11 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {CMFB fold 2 uA at mid range} 200 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M7 L=4 W=1 nf=1 mult=26 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l14 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l15 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {fixed fold 5.2 uA, L=4 for output resistance} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -200 0 0 {name=M12 L=1 W=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -230 0 0 {name=l17 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} -720 -200 0 1 {name=l18 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} -680 -170 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -680 -200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {cascode, L=1 for gain at ss_cold, wide for weak inversion} -660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M11 L=1 W=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l21 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l22 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {cascode, L=1 for gain at ss_cold, wide for weak inversion} 740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 0 0 0 {name=M14 L=2 W=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -30 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -720 0 0 1 {name=l26 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} -680 30 0 0 {name=l27 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} -680 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {LVT cascode leaves 0.2 V on the sink, L=2 for gain} -660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M13 L=2 W=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 680 0 0 1 {name=l30 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} 720 30 0 0 {name=l31 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 720 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {LVT cascode leaves 0.2 V on the sink, L=2 for gain} 740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 200 0 0 {name=M16 L=4 W=0.5 nf=1 mult=22 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 170 0 0 {name=l33 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} -720 200 0 1 {name=l34 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -680 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {fixed sink 4.4 uA, the boost sink adds the rest at full scale} -660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M15 L=4 W=0.5 nf=1 mult=22 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l37 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 680 200 0 1 {name=l38 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 720 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {fixed sink 4.4 uA, the boost sink adds the rest at full scale} 740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=M1 L=1 W=10 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l41 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} -320 0 0 1 {name=l42 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -280 30 0 0 {name=l43 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} -280 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {input pair, weak inversion at 3 uA} -260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=1 W=10 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l45 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 280 0 0 1 {name=l46 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l47 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {input pair, weak inversion at 3 uA} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=104 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l49 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l50 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} -20 0 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {33 kOhm, with 2/gm of 34 kOhm gives 15 uS} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M3 L=4 W=0.5 nf=1 mult=15 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 0 {name=l52 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} -420 200 0 1 {name=l53 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -380 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 200 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {fixed tail 3 uA, twice the peak over 1/gm share} -360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 200 0 0 {name=M5 L=4 W=2 nf=1 mult=26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 170 0 0 {name=l56 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} -180 200 0 1 {name=l57 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} -140 230 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 200 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {boost tail, 2.6 x the boost diode} -120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=M6 L=4 W=2 nf=1 mult=26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 170 0 0 {name=l60 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 140 200 0 1 {name=l61 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 180 230 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {boost tail, 2.6 x the boost diode} 200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=4 W=0.5 nf=1 mult=15 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l64 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 380 200 0 1 {name=l65 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 420 230 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {fixed tail 3 uA, twice the peak over 1/gm share} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=M17 L=4 W=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l68 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1880 -400 0 1 {name=l69 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -400 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {IBN diode, 0.2 uA a finger} 1940 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 0 {name=M18 L=4 W=1 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l73 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l74 sig_type=std_logic lab=ibp_drain}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {IBP diode, 0.2 uA a finger} 1940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l76 sig_type=std_logic lab=ibp_drain}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l77 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l78 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {holds the diode at the fold drain voltage} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -400 0 0 {name=M20 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 0 0 {name=l80 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 2280 -400 0 1 {name=l81 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2320 -370 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -400 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {0.2 uA for the PMOS cascode bias} 2340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -200 0 0 {name=M21 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -230 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -200 0 1 {name=l85 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 2320 -170 0 0 {name=l86 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {long diode sets 0.35 V across the fold} 2340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=M22 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l89 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l90 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {0.2 uA for the NMOS cascode bias} 2340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M23 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l92 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} 2280 200 0 1 {name=l93 sig_type=std_logic lab=CASCODE_N}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {long diode sets 0.25 V across the sink} 2340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=M24 L=8 W=1 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -370 0 0 {name=l101 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} -1020 -400 0 1 {name=l102 sig_type=std_logic lab=boost_fold}
C {devices/lab_pin.sym} -980 -430 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 -400 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {boost fold, 5 x the boost diode, standard VT for matching, narrow for the fold pole} -960 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M25 L=8 W=1 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l105 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l106 sig_type=std_logic lab=boost_fold}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {boost fold, 5 x the boost diode, standard VT for matching, narrow for the fold pole} 1040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 200 0 0 {name=M26 L=4 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 170 0 0 {name=l109 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} -1020 200 0 1 {name=l110 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} -980 230 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {boost sink, 2.4 x the boost diode} -960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M27 L=4 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l113 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 980 200 0 1 {name=l114 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {boost sink, 2.4 x the boost diode} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M28 L=8 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l117 sig_type=std_logic lab=boost_fold}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l118 sig_type=std_logic lab=boost_fold}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {boost fold diode} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M29 L=4 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l121 sig_type=std_logic lab=boost_fold}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l122 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {copy of the boost diode} 1440 140 0 0 0.2 0.2 {}
