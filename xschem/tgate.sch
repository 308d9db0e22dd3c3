v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {LVT, smallest W that keeps 5 k at 0.9 V in ss_cold} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP L=0.35 W=6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=EN_N}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDD}
T {LVT minimum L, carries the upper half of the range} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -200 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 lab=EN_N}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDD}
T {minimum inverter, HVT for low leakage at ff_hot} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=EN_N}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {minimum inverter} 460 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 200 0 0 {name=CwA m=1 value=1f}
C {devices/lab_pin.sym} 0 170 0 1 {name=l17 lab=A}
C {devices/lab_pin.sym} 0 230 0 1 {name=l18 lab=VSS}
T {wire estimate} 60 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 200 0 0 {name=CwB m=1 value=1f}
C {devices/lab_pin.sym} 200 170 0 1 {name=l19 lab=B}
C {devices/lab_pin.sym} 200 230 0 1 {name=l20 lab=VSS}
T {wire estimate} 260 190 0 0 0.2 0.2 {}
