* Two-pixel core whose stored gate and log node couple most to the other row's lines
.subckt core VDD VSS COL IREF PD0 PD1 SEL0 SEL1 SELB0 SELB1 CALG0 CALG1 CALD0 CALD1
+ CALS0 CALS1 CALSB0 CALSB1 CLAMPB0 CLAMPB1
X0 VSS xpixel0_g VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
X1 VSS xpixel1_g VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
X2 PD0 CALSB0 xpixel0_ms VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 PD1 CALSB1 xpixel1_ms VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cl0 SEL0 VSS 1f
Cl1 SEL1 VSS 1f
Cl2 SELB0 VSS 1f
Cl3 SELB1 VSS 1f
Cl4 CALG0 VSS 1f
Cl5 CALG1 VSS 1f
Cl6 CALD0 VSS 1f
Cl7 CALD1 VSS 1f
Cl8 CALS0 VSS 1f
Cl9 CALS1 VSS 1f
Cl10 CLAMPB0 VSS 1f
Cl11 CLAMPB1 VSS 1f
Cl12 COL VSS 10f
Cl13 IREF VSS 10f
Cc0 SEL0 xpixel1_g 4e-18
Cc1 xpixel1_g SEL1 1.8e-18
Cc2 CALD0 xpixel1_g 3.7a
Cc3 CALD1 xpixel1_g 2.3a
Cc4 PD0 CLAMPB1 6e-18
Cc5 CLAMPB0 PD0 1e-18
.ends core
