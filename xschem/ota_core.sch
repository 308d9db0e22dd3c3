v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -700 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1400 -660 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -1400 -620 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -1400 -580 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -1400 -540 0 0 {name=p5 lab=IBN}
C {devices/iopin.sym} -1400 -500 0 0 {name=p6 lab=IBP}
C {devices/ipin.sym} -1400 -460 0 0 {name=p7 lab=CMFB_CONTROL}
C {devices/ipin.sym} -1400 -420 0 0 {name=p8 lab=BOOST}
C {devices/opin.sym} -1400 -380 0 0 {name=p9 lab=CASCODE_P}
C {devices/ipin.sym} -1400 -340 0 0 {name=p10 lab=ADAPT_OFF}
C {devices/iopin.sym} -1400 -300 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -1400 -260 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 -500 0 0 {name=M24 L=4 W=1.5 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
T {boost fold, 4.5 x the fold diode, returns the boost tail current, L=4 for matching within the fold headroom, 0.80 mV} -760 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -500 0 0 {name=M8 L=4 W=1 nf=1 mult=26 model=pfet_01v8_lvt spiceprefix=X}
T {fixed fold 5.2 uA, 1.07 mV} -520 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -500 0 0 {name=M10 L=3 W=1.26 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
T {CMFB fold 2 uA at mid range} -330 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 1 {name=M9 L=3 W=1.26 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
T {CMFB fold 2 uA at mid range} 160 -640 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 1 {name=M7 L=4 W=1 nf=1 mult=26 model=pfet_01v8_lvt spiceprefix=X}
T {fixed fold 5.2 uA, 1.07 mV} 460 -610 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 1 {name=M25 L=4 W=1.5 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
T {boost fold, twin of M24, 0.80 mV} 640 -640 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -680 -530 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -500 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -530 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -500 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -530 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -530 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -500 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -530 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 -500 0 1 {name=l13 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l14 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} -320 -500 0 1 {name=l15 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l16 sig_type=std_logic lab=CMFB_CONTROL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -230 -350 0 0 {name=M12 L=1 W=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, L=1 for gain at ss_cold, wide for weak inversion} -560 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 230 -350 0 1 {name=M11 L=1 W=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, L=1 for gain at ss_cold, wide for weak inversion} 260 -400 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -250 -350 0 1 {name=l17 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} -210 -350 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 -350 0 0 {name=l19 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 210 -350 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -230 -250 0 0 {name=M14 L=2 W=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {LVT cascode leaves 0.2 V on the sink, L=2 for gain} -600 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 230 -250 0 1 {name=M13 L=2 W=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {LVT cascode leaves 0.2 V on the sink, L=2 for gain} 270 -240 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -210 -250 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 210 -250 0 1 {name=l22 sig_type=std_logic lab=VSS}
N -210 -320 -210 -300 {}
N -210 -300 -210 -280 {}
N -210 -300 -330 -300 {}
C {devices/lab_pin.sym} -330 -300 0 1 {name=l23 sig_type=std_logic lab=OUTN}
N 210 -320 210 -300 {}
N 210 -300 210 -280 {}
N 210 -300 330 -300 {}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l24 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -150 0 0 {name=M1 L=1 W=10 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, weak inversion at 3.5 uA, 0.86 mV} -190 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -150 0 1 {name=M2 L=1 W=10 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, 0.86 mV} 100 -130 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -150 0 1 {name=l25 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -60 -150 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l27 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l28 sig_type=std_logic lab=VSS}
N -680 -470 -680 -420 {}
N -480 -470 -480 -420 {}
N -280 -470 -280 -420 {}
N -210 -380 -210 -420 {}
N -60 -180 -60 -420 {}
N -680 -420 -480 -420 {}
C {devices/lab_wire.sym} -580 -420 0 0 {name=l87 sig_type=std_logic lab=fold_n}
N -480 -420 -280 -420 {}
N -280 -420 -210 -420 {}
N -210 -420 -60 -420 {}
N 60 -180 60 -420 {}
N 210 -380 210 -420 {}
N 280 -470 280 -420 {}
N 480 -470 480 -420 {}
N 680 -470 680 -420 {}
N 60 -420 210 -420 {}
N 210 -420 280 -420 {}
N 280 -420 480 -420 {}
N 480 -420 680 -420 {}
C {devices/lab_wire.sym} 580 -420 0 0 {name=l88 sig_type=std_logic lab=fold_p}
C {sky130_fd_pr/nfet_01v8.sym} -330 -30 0 0 {name=M16 L=4 W=0.5 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
T {fixed sink 6 uA with no boost part, so that no boost copy differs between the sides, keeps 1.1 uA in the branch at the 4.5 uA peak, 0.43 mV} -400 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 -30 0 1 {name=M15 L=4 W=0.5 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
T {fixed sink 6 uA, twin of M16, 0.43 mV} 300 20 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -310 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -310 -30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 310 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 310 -30 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -350 -30 0 1 {name=l37 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l38 sig_type=std_logic lab=IBN}
N -210 -220 -210 -100 {}
N -310 -60 -310 -100 {}
N -390 -100 -310 -100 {}
C {devices/lab_wire.sym} -390 -100 0 0 {name=l89 sig_type=std_logic lab=sink_n}
N -310 -100 -210 -100 {}
N 210 -220 210 -100 {}
N 310 -60 310 -100 {}
N 210 -100 310 -100 {}
N 310 -100 390 -100 {}
C {devices/lab_wire.sym} 390 -100 0 0 {name=l90 sig_type=std_logic lab=sink_p}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R1 W=1 L=111 model=res_high_po spiceprefix=X mult=1}
T {35 kOhm, with the pair at 3.5 uA gives 15 uS} -150 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 120 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -180 150 0 0 {name=M3 L=4 W=0.5 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
T {fixed tail 1.4 uA, so that the boost undoes less compression, 0.90 mV} -230 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 150 0 0 {name=M5 L=3 W=1 nf=1 mult=13 model=nfet_01v8 spiceprefix=X}
T {boost tail, 2.6 x the boost diode, carries 2.1 uA standing, 0.54 mV} -600 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 150 0 0 {name=M30 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {closes in test mode} -760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 150 0 1 {name=M4 L=4 W=0.5 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
T {fixed tail 1.4 uA, 0.90 mV} 170 200 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 150 0 1 {name=M6 L=3 W=1 nf=1 mult=13 model=nfet_01v8 spiceprefix=X}
T {boost tail, twin of M5, 0.54 mV} 360 200 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 150 0 1 {name=M31 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {closes in test mode} 600 100 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -160 180 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 150 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 180 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 150 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 180 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 180 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 150 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -540 150 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 150 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 150 0 1 {name=l52 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 200 150 0 0 {name=l53 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -400 150 0 1 {name=l54 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 400 150 0 0 {name=l55 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} -580 150 0 1 {name=l56 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} 580 150 0 0 {name=l57 sig_type=std_logic lab=ADAPT_OFF}
N -540 120 -540 60 {}
N -360 120 -360 60 {}
N -160 120 -160 60 {}
N -60 -120 -60 60 {}
N 0 90 0 60 {}
N -540 60 -360 60 {}
C {devices/lab_wire.sym} -450 60 0 0 {name=l91 sig_type=std_logic lab=source_p}
N -360 60 -160 60 {}
N -160 60 -60 60 {}
N -60 60 0 60 {}
N 60 -120 60 60 {}
N 160 120 160 60 {}
N 360 120 360 60 {}
N 540 120 540 60 {}
N 60 60 160 60 {}
N 160 60 360 60 {}
N 360 60 540 60 {}
C {devices/lab_wire.sym} 450 60 0 0 {name=l92 sig_type=std_logic lab=source_n}
N 60 60 60 200 {}
N 60 200 0 200 {}
N 0 200 0 150 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R2 W=1 L=111 model=res_high_po spiceprefix=X mult=1}
T {test resistor, parallels R1 in test mode so that Gm3t Rt stays above 1.3} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 260 0 1 {name=l58 sig_type=std_logic lab=VSS}
N -540 180 -540 230 {}
N -540 230 0 230 {}
C {devices/lab_wire.sym} -270 230 0 0 {name=l93 sig_type=std_logic lab=test_p}
N 540 180 540 320 {}
N 540 320 0 320 {}
C {devices/lab_wire.sym} 270 320 0 0 {name=l94 sig_type=std_logic lab=test_n}
N 0 320 0 290 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -500 0 0 {name=M28 L=4 W=1.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {fold diode, pole near 1 MHz at 150 mV, 1.69 mV} -1100 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -880 -530 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -880 -500 0 0 {name=l60 sig_type=std_logic lab=VDD}
N -920 -500 -920 -580 {}
N -720 -500 -720 -580 {}
N 720 -500 720 -580 {}
N -920 -580 -720 -580 {}
N -720 -580 720 -580 {}
C {devices/lab_wire.sym} 0 -580 0 0 {name=l95 sig_type=std_logic lab=boost_fold}
N -920 -500 -920 -440 {}
N -920 -440 -880 -440 {}
N -880 -440 -880 -470 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -300 0 0 {name=M29 L=3 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
T {0.6 x the boost diode into the fold diode, 1.12 mV} -1200 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -920 -300 0 1 {name=l61 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} -880 -270 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -880 -300 0 0 {name=l63 sig_type=std_logic lab=VSS}
N -880 -330 -880 -440 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -350 0 0 {name=M22 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {0.2 uA for the NMOS cascode bias} 1040 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M23 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long diode sets 0.25 V across the sink} 1040 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l66 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l68 sig_type=std_logic lab=VSS}
N 1020 -320 1020 -230 {}
N 980 -200 980 -230 {}
N 980 -230 1020 -230 {}
N -250 -250 -250 -200 {}
N 250 -250 250 -200 {}
N -250 -200 250 -200 {}
N 250 -200 980 -200 {}
C {devices/lab_wire.sym} 600 -200 0 0 {name=l96 sig_type=std_logic lab=cascode_n}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M17 L=4 W=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
T {IBN diode, 0.2 uA a finger, 1.06 mV} 1540 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l69 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l70 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -500 0 0 {name=M18 L=4 W=1 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
T {IBP diode, 0.2 uA a finger} 1340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {holds the diode at the fold drain voltage} 1340 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -530 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -500 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l75 sig_type=std_logic lab=IBP}
N 1320 -470 1320 -430 {}
C {devices/lab_wire.sym} 1320 -450 0 0 {name=l97 sig_type=std_logic lab=ibp_cascode}
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l76 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l77 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=M20 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.2 uA for the PMOS cascode bias, 2.37 mV} 1540 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l79 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 1480 -400 0 1 {name=l80 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -560 0 0 {name=M21 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {long diode sets 0.35 V across the fold, 5.31 mV} 1540 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -590 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -560 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -560 0 1 {name=l85 sig_type=std_logic lab=CASCODE_P}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l86 sig_type=std_logic lab=CASCODE_P}
