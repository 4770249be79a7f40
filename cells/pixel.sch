v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-calibrating log pixel} 0 -760 0 0 0.5 0.5 {}
T {Log load. L 0.35 keeps its channel charge small, so G
follows PD by 2.5% at most, and W/L 46 keeps it in weak inversion} -60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=ML L=0.35 W=8 nf=1 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=D}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=MS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {Gate store, inversion mode, 40 um2 for about 330 fF,
so ML's channel charge moves G little} 140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=CG L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=VSS}
T {Diode switch. Minimum W for the smallest
junction on G, L 0.5 against DIBL when hot} 340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=SG L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=D}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=CALG}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=G}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VSS}
T {Drain to VDD in hold. W 0.55 L 0.5 carries an
overloaded pixel's 10 uA at ss_cold and still leaks
under 1 pA into the 1 nA when hot} 540 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=SV L=0.5 W=0.55 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=CALD}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 lab=D}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD}
T {Drain to IREF in calibration. L 1
so 15 idle pixels leak little into IREF} 740 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=SI L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l17 lab=D}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l18 lab=CALD}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l19 lab=IREF}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l20 lab=VSS}
T {Load source to VREF, about 1 kOhm at ss_cold} -60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=SR L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l21 lab=MS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l22 lab=CALS}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l24 lab=VSS}
T {Load source to the log node. Minimum W keeps its
channel charge small at the slot start, under 5 kOhm} 140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=SP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l25 lab=MS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l26 lab=CALSB}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l27 lab=PD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l28 lab=VSS}
T {Follower in its own well tied to SF.
WL 40 um2 for 1.7 mV sigma. W/L 22 leaves it in
moderate inversion at 2 uA: gm/Id 16.2 /V at tt
and 15.0 /V at ff_hot (operating point, PD 0.45 V)} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MF L=1.35 W=7.5 nf=1 mult=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l29 lab=SF}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l32 lab=SF}
T {Select, p side. lvt in a VDD well, so no COL junction
can follow PD below VSS. W 4 holds the drop near 4 mV} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MSP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l33 lab=SF}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l34 lab=SELB}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l35 lab=COL}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l36 lab=VDD}
T {Select, n side, W 4 like the p side} 740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MSN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l37 lab=SF}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l38 lab=SEL}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l39 lab=COL}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l40 lab=VSS}
T {Keep-alive switch on the supply side,
so KS never reaches COL. Off when selected} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MKS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l42 lab=SEL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l43 lab=KS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l44 lab=VDD}
T {Keep-alive source, the column source's
main unit, so the follower keeps its current.
One finger of W 4 L 7. L 7 holds it to PM within
1% sigma, and one finger keeps the gate charge
that it drains into VBK at row select small} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MK L=7 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l45 lab=KS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l46 lab=VBK}
C {devices/lab_pin.sym} 220 230 0 1 {name=l47 lab=KC}
C {devices/lab_pin.sym} 220 200 0 1 {name=l48 lab=VDD}
T {Keep-alive cascode, the column source's
cascode unit, so MK sees the source's Vds} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MKC L=0.5 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l49 lab=KC}
C {devices/lab_pin.sym} 380 200 0 0 {name=l50 lab=VBC}
C {devices/lab_pin.sym} 420 230 0 1 {name=l51 lab=SF}
C {devices/lab_pin.sym} 420 200 0 1 {name=l52 lab=VDD}
C {devices/iopin.sym} 600 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 600 120 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 600 140 0 0 {name=p3 lab=PD}
C {devices/iopin.sym} 600 160 0 0 {name=p4 lab=COL}
C {devices/iopin.sym} 600 180 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} 600 200 0 0 {name=p6 lab=VREF}
C {devices/ipin.sym} 600 220 0 0 {name=p7 lab=VBK}
C {devices/ipin.sym} 600 230 0 0 {name=p14 lab=VBC}
C {devices/ipin.sym} 600 240 0 0 {name=p8 lab=SEL}
C {devices/ipin.sym} 600 260 0 0 {name=p9 lab=SELB}
C {devices/ipin.sym} 600 280 0 0 {name=p10 lab=CALG}
C {devices/ipin.sym} 600 300 0 0 {name=p11 lab=CALD}
C {devices/ipin.sym} 600 320 0 0 {name=p12 lab=CALS}
C {devices/ipin.sym} 600 340 0 0 {name=p13 lab=CALSB}
T {Log-node clamp. Its gate is at VCL only in a slot and from
reset to the row's first slot, so PD stays above VSS up to 10 uA.
W 1 keeps its junction on PD near 0.1 pA at 70 C} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MC L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 580 500 0 0 {name=l54 lab=CN}
C {devices/lab_pin.sym} 620 530 0 1 {name=l55 lab=PD}
C {devices/lab_pin.sym} 620 500 0 1 {name=l56 lab=VSS}
T {Clamp gate driver on VCL. lvt, so it passes
VCL with CLAMPB low at ss_cold} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MCP L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l57 lab=VCL}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58 lab=CLAMPB}
C {devices/lab_pin.sym} 820 530 0 1 {name=l59 lab=CN}
C {devices/lab_pin.sym} 820 500 0 1 {name=l60 lab=VDD}
T {Clamp gate pull-down} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l61 lab=CN}
C {devices/lab_pin.sym} 980 500 0 0 {name=l62 lab=CLAMPB}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l64 lab=VSS}
C {devices/ipin.sym} 600 360 0 0 {name=p15 lab=VCL}
C {devices/ipin.sym} 600 380 0 0 {name=p16 lab=CLAMPB}
