v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=VBN sim_pinnumber=6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3
W=4
L=1
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Mirror diode, lvt so the pair drains stay high enough for a 1.30 V input} 50 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4
W=4
L=1
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {Mirror output, same as M3} 350 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1
W=60
L=1
nf=1
mult=1
ad=17.4 as=17.4 pd=120.58 ps=120.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Wide lvt pair in weak inversion, low Vgs keeps the tail saturated down to a 0.54 V input at ss 0 C} 50 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M2
W=60
L=1
nf=1
mult=1
ad=17.4 as=17.4 pd=120.58 ps=120.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l13 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Same as M1} 350 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=MT1
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 70 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 130 100 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 170 130 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 10 uA tail} 200 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=MT2
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 70 0 0 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 430 100 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 470 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 10 uA tail} 500 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M5
W=32
L=1
nf=1
mult=1
ad=9.28 as=9.28 pd=64.58 ps=64.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l26 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {Eight times M3 in W/L, 40 uA at the mirror Vsg for low systematic offset} 750 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MS1
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 70 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 680 100 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 40 uA sink} 750 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 100 0 0 {name=MS2
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 70 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 930 100 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 970 130 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 40 uA sink} 1000 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MS3
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 40 uA sink} 1250 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 100 0 0 {name=MS4
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1470 70 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1430 100 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1470 130 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1470 100 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 40 uA sink} 1500 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MS5
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 40 uA sink} 1750 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 100 0 0 {name=MS6
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 70 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1930 100 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1970 130 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1970 100 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 40 uA sink} 2000 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MS7
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 40 uA sink} 2250 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 100 0 0 {name=MS8
W=5
L=2
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 70 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2430 100 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2470 130 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2470 100 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {Bias unit, 5 uA each, 40 uA sink} 2500 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -150 0 0 {name=RZ
L=6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l61 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l62 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {Nulling resistor, 6.9 kOhm at tt, moves the zero into the left half plane near the output pole} 530 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -30 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l64 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 500 0 0 0 {name=l65 sig_type=std_logic lab=OUT}
T {Miller capacitor, 1.47 pF, sets 11.7 MHz loop crossing and 10 uA / CC slew} 530 -50 0 0 0.2 0.2 {}
T {Ditcal column buffer} -400 -500 0 0 0.2 0.2 {}
