v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias block} 0 -400 0 0 0.5 0.5 {}
T {Reference diode, the buffer's W=5 L=2 unit at 5 uA} -60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN0 L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {Metal strap from the diode to the VBN port} 140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 200 -100 0 0 {name=RS W=1 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l6 lab=VBN}
T {Sinks 8 uA from the VBK diode stack, four of MNC} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNK L=2 W=2.22 nf=1 mult=4 ad=0.6438 as=0.6438 pd=5.02 ps=5.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l7 lab=VBK}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l8 lab=VBN}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l10 lab=VSS}
T {Switch replicas, one for each unit} 540 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=PSK L=0.15 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l13 lab=TK}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l14 lab=VDD}
T {VBK diode, four of the column source's main unit at
2 uA each. Four times the gm of one unit clears the charge
that the selected pixel's unit drains into VBK at select} 740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=PMK L=7 W=4 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l15 lab=TK}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l16 lab=VBK}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l17 lab=MK}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l18 lab=VDD}
T {Cascode units} 940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=PCK L=0.5 W=4 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l19 lab=MK}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l20 lab=VBC}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l21 lab=VBK}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l22 lab=VDD}
T {Sinks 2 uA from the VBC stack} -60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNC L=2 W=2.22 nf=1 mult=1 ad=0.6438 as=0.6438 pd=5.02 ps=5.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l23 lab=VBC}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 lab=VBN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l26 lab=VSS}
T {Switch replica} 140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=PSC L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 220 230 0 1 {name=l29 lab=TC}
C {devices/lab_pin.sym} 220 200 0 1 {name=l30 lab=VDD}
T {Triode device, sets the main's Vsd to Vdsat plus about 70 mV at ss_cold} 340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=PT L=5.3 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l31 lab=TC}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=VBC}
C {devices/lab_pin.sym} 420 230 0 1 {name=l33 lab=MC}
C {devices/lab_pin.sym} 420 200 0 1 {name=l34 lab=VDD}
T {VBC diode, the cascode unit's two fingers of W 4} 540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=PD L=0.5 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l35 lab=MC}
C {devices/lab_pin.sym} 580 200 0 0 {name=l36 lab=VBC}
C {devices/lab_pin.sym} 620 230 0 1 {name=l37 lab=VBC}
C {devices/lab_pin.sym} 620 200 0 1 {name=l38 lab=VDD}
T {Switch replica} 740 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=PSA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 820 230 0 1 {name=l41 lab=TA}
C {devices/lab_pin.sym} 820 200 0 1 {name=l42 lab=VDD}
T {Feeds 2 uA of the replica's 4 uA} 940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=PMA L=7 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l43 lab=TA}
C {devices/lab_pin.sym} 980 200 0 0 {name=l44 lab=VBK}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l45 lab=MA}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l46 lab=VDD}
T {Cascode unit} -60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=PCA L=0.5 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l47 lab=MA}
C {devices/lab_pin.sym} -20 500 0 0 {name=l48 lab=VBC}
C {devices/lab_pin.sym} 20 530 0 1 {name=l49 lab=A}
C {devices/lab_pin.sym} 20 500 0 1 {name=l50 lab=VDD}
T {Switch replica} 140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=PSB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 180 500 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 220 530 0 1 {name=l53 lab=TB}
C {devices/lab_pin.sym} 220 500 0 1 {name=l54 lab=VDD}
T {Feeds 2 uA of the replica's 4 uA} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=PMB L=7 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l55 lab=TB}
C {devices/lab_pin.sym} 380 500 0 0 {name=l56 lab=VBK}
C {devices/lab_pin.sym} 420 530 0 1 {name=l57 lab=MB}
C {devices/lab_pin.sym} 420 500 0 1 {name=l58 lab=VDD}
T {Cascode unit} 540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=PCB L=0.5 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l59 lab=MB}
C {devices/lab_pin.sym} 580 500 0 0 {name=l60 lab=VBC}
C {devices/lab_pin.sym} 620 530 0 1 {name=l61 lab=A}
C {devices/lab_pin.sym} 620 500 0 1 {name=l62 lab=VDD}
T {Replica of MF1 at twice the current and width, source at VREF's level} 740 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MR L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l63 lab=A}
C {devices/lab_pin.sym} 780 500 0 0 {name=l64 lab=A}
C {devices/lab_pin.sym} 820 530 0 1 {name=l65 lab=N}
C {devices/lab_pin.sym} 820 500 0 1 {name=l66 lab=VSS}
T {Divider top. With the 4 uA injection it cancels the supply and sheet-resistance corners} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 500 0 0 {name=R1 L=435 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l68 lab=N}
C {devices/lab_pin.sym} 980 500 0 0 {name=l69 lab=VSS}
T {Divider bottom} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=R2 L=63.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l70 lab=N}
C {devices/lab_pin.sym} 0 830 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l72 lab=VSS}
T {Switch replica} 140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=PSF L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 180 800 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 220 830 0 1 {name=l75 lab=TF}
C {devices/lab_pin.sym} 220 800 0 1 {name=l76 lab=VDD}
T {Follower bias, 2 uA} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=PMF L=7 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l77 lab=TF}
C {devices/lab_pin.sym} 380 800 0 0 {name=l78 lab=VBK}
C {devices/lab_pin.sym} 420 830 0 1 {name=l79 lab=MF}
C {devices/lab_pin.sym} 420 800 0 1 {name=l80 lab=VDD}
T {Cascode unit} 540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=PCF L=0.5 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l81 lab=MF}
C {devices/lab_pin.sym} 580 800 0 0 {name=l82 lab=VBC}
C {devices/lab_pin.sym} 620 830 0 1 {name=l83 lab=X}
C {devices/lab_pin.sym} 620 800 0 1 {name=l84 lab=VDD}
T {Flipped follower, copies N to VREF} 740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MF1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l85 lab=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l86 lab=A}
C {devices/lab_pin.sym} 820 830 0 1 {name=l87 lab=VREF}
C {devices/lab_pin.sym} 820 800 0 1 {name=l88 lab=VSS}
T {Shunt device. Long L lifts X for MF1's Vds} 940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MF2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l89 lab=VREF}
C {devices/lab_pin.sym} 980 800 0 0 {name=l90 lab=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l92 lab=VSS}
T {Compensation at X. Sets the follower's
dominant pole for 60 degrees or more} 1140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CX model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l105 lab=X}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l106 lab=VSS}
T {First step of the 1 nA cascade. W 0.5, because the
kit's W 0.42 L 20 bin fails its parameter check at ss} -60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNI L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l93 lab=PI}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l96 lab=VSS}
T {Diode of the 1 nA mirror} 140 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=PI L=2 W=25 nf=1 mult=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l98 lab=PI}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l99 lab=PI}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l100 lab=VDD}
T {IREF output. Long L holds 1 nA over the line's range} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=PO L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l102 lab=PI}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l103 lab=IREF}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l104 lab=VDD}
C {devices/iopin.sym} 1300 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 1300 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 1300 -60 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} 1300 -40 0 0 {name=p4 lab=VBK}
C {devices/opin.sym} 1300 -20 0 0 {name=p5 lab=VBC}
C {devices/opin.sym} 1300 0 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} 1300 20 0 0 {name=p7 lab=IREF}
C {devices/opin.sym} 1300 40 0 0 {name=p8 lab=VREF}
T {Clamp reference feed, two VBK units for 4 uA} 540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=PMV L=7 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l106 lab=VBK}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l107 lab=MV}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l108 lab=VDD}
T {Cascode} 740 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=PCV L=0.5 W=4 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l109 lab=MV}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l110 lab=VBC}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l111 lab=VCL}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l112 lab=VDD}
T {Clamp replica. L 3 against the clamp's L 0.5 gives
the clamp about 4 times the feed at 0 V on every corner} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MCR L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l113 lab=VCL}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l114 lab=VCL}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l116 lab=VSS}
C {devices/opin.sym} 1300 60 0 0 {name=p9 lab=VCL}
