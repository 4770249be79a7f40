v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column source} 0 -400 0 0 0.5 0.5 {}
T {Always-on replica of the pixel's keep-alive switch MKS, so both stacks drop the same} -60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=PS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=TOP}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {Main device, the keep-alive unit MK, one finger of W 4 L 7. Vdsat near 280 mV at tt} 140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=PM L=7 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l5 lab=TOP}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=VBK}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l7 lab=MID}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l8 lab=VDD}
T {Cascode, the pixel's MKC unit. W/L 16 for headroom} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=PC L=0.5 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=MID}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=VBC}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=COL}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
C {devices/iopin.sym} 1300 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 1300 -80 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 1300 -60 0 0 {name=p3 lab=COL}
C {devices/ipin.sym} 1300 -40 0 0 {name=p4 lab=VBK}
C {devices/ipin.sym} 1300 -20 0 0 {name=p5 lab=VBC}
