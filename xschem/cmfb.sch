v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1300 -400 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -1300 -360 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -1300 -320 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -1300 -280 0 0 {name=p4 lab=CMFB_CONTROL}
C {devices/ipin.sym} -1300 -200 0 0 {name=p6 lab=CASCODE_P}
C {devices/iopin.sym} -1300 -160 0 0 {name=p7 lab=IBN}
C {devices/iopin.sym} -1300 -80 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -1300 -40 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -760 0 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 0 0 0 {name=M1B L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 0 0 1 {name=M2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 0 0 1 {name=M2B L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 0 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -660 0 0 1 {name=l2 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -240 0 0 0 {name=l3 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -120 0 0 0 {name=l4 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -740 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -620 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -740 -30 -740 -80 {}
N -620 -30 -620 -80 {}
N -740 -80 -620 -80 {}
N -740 -80 -740 -300 {}
N -280 -30 -280 -80 {}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l9 sig_type=std_logic lab=CMFB_CONTROL}
N -160 -30 -160 -80 {}
C {sky130_fd_pr/res_high_po.sym} -460 90 0 0 {name=R1 W=0.36 L=258.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 90 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 90 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -740 30 -740 60 {}
N -620 30 -620 60 {}
N -740 60 -380 60 {}
C {devices/lab_wire.sym} -740 60 0 0 {name=l12 sig_type=std_logic lab=sense_a}
N -280 30 -280 120 {}
N -160 30 -160 120 {}
N -460 120 -160 120 {}
C {devices/lab_wire.sym} -460 120 0 0 {name=l13 sig_type=std_logic lab=reference_a}
C {sky130_fd_pr/nfet_01v8.sym} -760 240 0 0 {name=M3 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 240 0 1 {name=M4 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -740 210 -740 60 {}
N -160 210 -160 120 {}
C {devices/lab_pin.sym} -780 240 0 1 {name=l14 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -120 240 0 0 {name=l15 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -740 270 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 240 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 270 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 240 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -330 0 0 {name=MD1 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -780 -330 -780 -260 {}
N -780 -260 -740 -260 {}
C {devices/lab_pin.sym} -740 -360 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -740 -330 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {sense units, 0.1 uA each} -880 -40 0 0 0.2 0.2 {}
T {proportional and integral units} -360 -60 0 0 0.2 0.2 {}
T {250 kOhm keeps the loop gain over the output swing} -560 150 0 0 0.2 0.2 {}
T {0.4 pF, lead zero near the crossover} -560 180 0 0 0.2 0.2 {}
T {tails 0.2 uA} -880 290 0 0 0.2 0.2 {}
T {mirror input, two units} -880 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 0 0 1 {name=M5 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 1 {name=M5B L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 0 0 0 {name=M6B L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 660 0 0 0 {name=l24 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 240 0 0 1 {name=l25 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 120 0 0 1 {name=l26 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 740 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 740 -30 740 -80 {}
N 620 -30 620 -80 {}
N 740 -80 620 -80 {}
N 740 -80 740 -300 {}
N 280 -30 280 -80 {}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l31 sig_type=std_logic lab=CMFB_CONTROL}
N 160 -30 160 -80 {}
C {sky130_fd_pr/res_high_po.sym} 460 90 0 0 {name=R2 W=0.36 L=258.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 90 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 90 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 740 30 740 60 {}
N 620 30 620 60 {}
N 740 60 380 60 {}
C {devices/lab_wire.sym} 740 60 0 0 {name=l34 sig_type=std_logic lab=sense_b}
N 280 30 280 120 {}
N 160 30 160 120 {}
N 460 120 160 120 {}
C {devices/lab_wire.sym} 460 120 0 0 {name=l35 sig_type=std_logic lab=reference_b}
C {sky130_fd_pr/nfet_01v8.sym} 760 240 0 1 {name=M7 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 240 0 0 {name=M8 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 210 740 60 {}
N 160 210 160 120 {}
C {devices/lab_pin.sym} 780 240 0 0 {name=l36 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 120 240 0 1 {name=l37 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 740 270 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 240 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 270 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 240 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -330 0 1 {name=MD2 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 780 -330 780 -260 {}
N 780 -260 740 -260 {}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -420 0 0 {name=M9 L=3 W=1.26 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -330 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -280 -390 -280 -360 {}
C {devices/lab_wire.sym} -280 -390 0 0 {name=l45 sig_type=std_logic lab=control_drain}
C {devices/lab_pin.sym} -280 -450 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -420 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l48 sig_type=std_logic lab=VDD}
N -280 -300 -280 -260 {}
N -320 -420 -360 -420 {}
N -360 -420 -360 -260 {}
N -360 -260 -280 -260 {}
C {devices/lab_pin.sym} -280 -260 0 0 {name=l49 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} -320 -330 0 0 {name=l50 sig_type=std_logic lab=CASCODE_P}
T {one finger of the CMFB fold, ratio 5} -520 -500 0 0 0.2 0.2 {}
T {holds the diode at the fold drain voltage} -520 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -330 0 0 {name=MX L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -120 -360 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -330 0 0 {name=l52 sig_type=std_logic lab=VDD}
N -120 -300 -120 -200 {}
T {one unit} -150 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -330 0 0 {name=C3 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -170 0 0 {name=C4 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l62 sig_type=std_logic lab=VDD}
N 1100 -300 1100 -200 {}
C {devices/lab_pin.sym} 1100 -140 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {1.1 pF to each rail, so that the integrator} 1140 -300 0 0 0.2 0.2 {}
T {starts near its operating point} 1140 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -420 0 0 {name=R3 W=0.36 L=774.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -300 0 0 {name=M13 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1500 -390 1500 -330 {}
C {devices/lab_wire.sym} 1500 -390 0 0 {name=l65 sig_type=std_logic lab=trim_source}
C {devices/lab_pin.sym} 1500 -450 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -420 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -300 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -120 0 1 {name=M14 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1500 -270 1500 -170 {}
C {devices/lab_wire.sym} 1500 -270 0 0 {name=l70 sig_type=std_logic lab=trim}
N 1500 -170 1500 -150 {}
N 1540 -120 1540 -170 {}
N 1540 -170 1500 -170 {}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -120 0 0 {name=M15 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1540 -120 1600 -120 {}
C {devices/lab_pin.sym} 1640 -150 0 0 {name=l73 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 1640 -90 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -120 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {690 kOhm holds the trim transconductance near 1.2 uS} 1540 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 -420 0 0 {name=R4 W=0.36 L=1549.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 1 {name=M21 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1280 -390 1280 -330 {}
C {devices/lab_wire.sym} 1280 -390 0 0 {name=l76 sig_type=std_logic lab=leak_source}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 1280 -270 1280 -240 {}
N 1320 -300 1320 -240 {}
N 1320 -240 1280 -240 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -120 0 0 {name=M20 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1280 -150 1280 -240 {}
C {devices/lab_pin.sym} 1240 -120 0 1 {name=l81 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1280 -90 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {diode load of half the trim device, so that the DC gain of} 1000 -560 0 0 0.2 0.2 {}
T {the integral path is about 5 times the proportional one and} 1000 -535 0 0 0.2 0.2 {}
T {two OTAs on one node cannot wind up against each other} 1000 -510 0 0 0.2 0.2 {}
T {standing 0.2 uA} 1300 -60 0 0 0.2 0.2 {}
T {wide, so the integrator sits high enough for M2B and M6B} 1540 -330 0 0 0.2 0.2 {}
T {trim current into the fold diode, 1:1} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -330 0 0 {name=M16 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -330 0 0 {name=M17 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -330 0 0 {name=M18 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -330 0 0 {name=M22 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 -300 0 0 {name=l85 sig_type=std_logic lab=CMFB_CONTROL}
C {devices/lab_pin.sym} 2120 -360 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -360 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -330 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 -360 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -360 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -330 0 0 {name=l93 sig_type=std_logic lab=VDD}
N 2120 -300 2120 -260 {}
N 2260 -300 2260 -260 {}
N 2120 -260 2260 -260 {}
N 2080 -330 2080 -260 {}
N 2080 -260 2120 -260 {}
C {devices/lab_pin.sym} 2400 -300 0 0 {name=l97 sig_type=std_logic lab=CMFB_CONTROL}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 1 {name=M19 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2080 -180 2080 -260 {}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l98 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2080 -120 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -150 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {takes 0.2 uA off the proportional current,} 2140 -460 0 0 0.2 0.2 {}
T {so that the trim current sits mid-range} 2140 -435 0 0 0.2 0.2 {}
N -740 -240 740 -240 {}
N -160 -330 -160 -240 {}
C {devices/lab_wire.sym} -600 -240 0 0 {name=l22 sig_type=std_logic lab=mirror}
N -160 -80 -160 -200 {}
N 160 -80 160 -200 {}
N -160 -200 160 -200 {}
N 160 -200 1100 -200 {}
N 1100 -200 1280 -200 {}
N 1320 -300 1460 -300 {}
C {devices/lab_wire.sym} 500 -200 0 0 {name=l10 sig_type=std_logic lab=integrator}
N 2260 -260 2500 -260 {}
N 2220 -330 2220 -260 {}
N 2360 -330 2360 -260 {}
N 2500 -330 2500 -260 {}
C {devices/lab_wire.sym} 2180 -260 0 0 {name=l94 sig_type=std_logic lab=offset}
