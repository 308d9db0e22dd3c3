v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -200 -400 0 0 {name=p1 lab=VCM}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=R1 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=UPPER}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
T {five equal 250 k units, 2 over 3 gives 0.6 VDD} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -280 0 0 {name=R2 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l4 lab=UPPER}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l5 lab=VCM}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l6 lab=VSS}
T {equal unit} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -160 0 0 {name=R3 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l7 lab=VCM}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l8 lab=LOWER1}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l9 lab=VSS}
T {equal unit} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -40 0 0 {name=R4 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l10 lab=LOWER1}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l11 lab=LOWER2}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l12 lab=VSS}
T {equal unit} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 80 0 0 {name=R5 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 50 0 1 {name=l13 lab=LOWER2}
C {devices/lab_pin.sym} 0 110 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -20 80 0 0 {name=l15 lab=VSS}
T {equal unit} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l16 lab=VCM}
C {devices/lab_pin.sym} 300 30 0 1 {name=l17 lab=VSS}
T {4 pF against 300 k puts the pole near 130 kHz} 360 -10 0 0 0.2 0.2 {}
