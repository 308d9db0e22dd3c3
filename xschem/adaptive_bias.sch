v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1100 -700 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1100 -660 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 1240 -450 0 0 {name=p3 lab=BOOST}
C {devices/iopin.sym} -1100 -580 0 0 {name=p4 lab=IBN}
C {devices/ipin.sym} -1100 -540 0 0 {name=p5 lab=ADAPT_OFF}
C {devices/iopin.sym} -1100 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1100 -460 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=M2 L=8 W=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
T {sum diode of both sense devices, 0.6 uA standing, L=8 for matching, pole near 1.8 MHz, 1.93 mV kit sigma is common to both sides} 640 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -600 0 0 {name=M4 L=8 W=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
T {return copy, half the sum, 2.72 mV} 890 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -600 0 0 {name=M3 L=8 W=1 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
T {boost copy, 1.25 x the sum, sets the boost slope, 1.72 mV} 1140 -650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 870 -630 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 870 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 580 -600 580 -680 {}
N 830 -600 830 -680 {}
N 1080 -600 1080 -680 {}
N 580 -680 830 -680 {}
C {devices/lab_wire.sym} 700 -680 0 0 {name=l36 sig_type=std_logic lab=sum}
N 830 -680 1080 -680 {}
N 580 -600 580 -560 {}
N 580 -560 620 -560 {}
N 620 -560 620 -570 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -300 0 0 {name=M5 L=8 W=1.2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {sense device, W sets the onset of the boost, two units for a common centroid, 1.25 mV} -700 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 1 {name=M14 L=8 W=1.2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {sense device, twin of M5, 1.25 mV} 80 -380 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -320 -300 0 1 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l9 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -420 0 0 {name=M7 L=4 W=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
T {standing 0.6 uA from IBN, keeps the boost path fast at zero input and in test mode, 1.37 mV} 380 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 -420 0 1 {name=l11 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 470 -390 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 -420 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 620 -560 620 -520 {}
N -280 -330 -280 -520 {}
N 280 -330 280 -520 {}
N 470 -450 470 -520 {}
N -280 -520 280 -520 {}
N 280 -520 470 -520 {}
N 470 -520 620 -520 {}
C {sky130_fd_pr/res_high_po.sym} -280 -200 0 0 {name=R1 W=1 L=490 model=res_high_po spiceprefix=X mult=1}
T {same width as the pair resistor, L fitted for the boost slope at the three corners} -700 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 -200 0 0 {name=R2 W=1 L=490 model=res_high_po spiceprefix=X mult=1}
T {twin of R1} 300 -230 0 0 0.2 0.2 {}
N -280 -270 -280 -230 {}
C {devices/lab_wire.sym} -280 -250 0 0 {name=l38 sig_type=std_logic lab=resistor_p}
N 280 -270 280 -230 {}
C {devices/lab_wire.sym} 280 -250 0 0 {name=l39 sig_type=std_logic lab=resistor_n}
C {devices/lab_pin.sym} -300 -200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -100 0 0 {name=M6 L=2 W=6 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
T {follower of the other input, weak inversion, four units, 0.79 mV} -800 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 1 {name=M15 L=2 W=6 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
T {follower of the other input, 0.79 mV} 420 -150 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -130 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -100 0 1 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -580 -100 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {lifts the follower node in test mode, so the sense device turns off and the standing current stays} -1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 1 {name=M22 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {test-mode pull-up, twin of M21} 600 -60 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -560 -130 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -600 -100 0 1 {name=l23 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} -560 -100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l26 sig_type=std_logic lab=ADAPT_OFF}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=M8 L=4 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {returns the whole sum, so the follower keeps 0.6 uA while its own sense device conducts, 0.84 mV} -330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 1 {name=M17 L=4 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {twin of M8, 0.84 mV} 230 80 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -180 50 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 20 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 50 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 20 0 1 {name=l31 sig_type=std_logic lab=VSS}
N -280 -170 -280 -40 {}
N -380 -70 -380 -40 {}
N -180 -10 -180 -40 {}
N -560 -70 -560 -40 {}
N -560 -40 -380 -40 {}
C {devices/lab_wire.sym} -330 -40 0 0 {name=l40 sig_type=std_logic lab=follower_p}
N -380 -40 -280 -40 {}
N -280 -40 -180 -40 {}
N 280 -170 280 -40 {}
N 380 -70 380 -40 {}
N 180 -10 180 -40 {}
N 560 -70 560 -40 {}
N 180 -40 280 -40 {}
N 280 -40 380 -40 {}
C {devices/lab_wire.sym} 330 -40 0 0 {name=l41 sig_type=std_logic lab=follower_n}
N 380 -40 560 -40 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -420 0 0 {name=M9 L=4 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {return diode, half of each return sink, 1.19 mV} 890 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 870 -390 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 -420 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 870 -570 870 -450 {}
N 830 -420 830 -450 {}
N 830 -450 870 -450 {}
N 830 -420 830 100 {}
N -220 20 -220 100 {}
N 220 20 220 100 {}
N -220 100 220 100 {}
C {devices/lab_wire.sym} 0 100 0 0 {name=l37 sig_type=std_logic lab=return}
N 220 100 830 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=M19 L=3 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
T {boost diode, 0.8 uA standing for a pole near 3.3 MHz at 150 mV, 0.87 mV} 1140 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -390 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1120 -570 1120 -450 {}
N 1080 -420 1080 -450 {}
N 1080 -450 1120 -450 {}
N 1120 -450 1240 -450 {}
