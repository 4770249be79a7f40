* Core cells as signoff writes them for a run, cut down
.subckt core VDD VSS COL IREF VREF VBK VBC PD0 PD3
X0 xpixel0_d xpixel0_g xpixel0_ms VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29
+ as=2.32 ps=16.58 w=8 l=0.35
X5 xpixel3_sf PD3 VSS xpixel3_sf sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.58 as=1.0875 ps=7.79 w=7.5 l=1.35
X7 xsource_mid VBK xsource_top VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw1 xpixel0_g COL 2e-18
.ends core
.subckt pixel VDD VSS PD COL
X1 xpixel0_sf PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends pixel
