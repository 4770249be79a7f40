* Two-pixel core with known coupling
.subckt other SEL0 xpixel0_g
C1 SEL0 xpixel0_g 1p
.ends
.subckt core VDD VSS COL IREF PD0 PD1 SEL0 SEL1 SELB0 SELB1 CALG0 CALG1 CALD0 CALD1
+ CALS0 CALS1 CALSB0 CALSB1 CLAMPB0 CLAMPB1
X0 VSS xpixel0_g VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4
X1 VSS xpixel1_g VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4
Cw0 SEL0 xpixel0_g 2e-17
Cw1 xpixel0_g SEL0 0.01f
Cw2 xpixel0_g CALS0 40a
Cw3 SELB1 xpixel1_g 8e-17
Cw4 PD1 SEL1
+ 1.2e-17
Cw5 SELB0 PD0 3e-18
Cw6 CALSB1 xpixel1_g 0.5e-16
Cw7 VSS xpixel1_g 3.8e-15
Cw8 VSS xpixel0_g 3.8e-15
Cw9 COL SEL1 1e-16
Cw10 COL SELB0 1e-16
Cw11 COL CALSB0 1e-16
Cw12 COL CALS1 1e-16
Cw13 COL xpixel0_g 0.02f
Cw14 xpixel1_g COL 3e-17
Cw15 IREF xpixel1_g 45a
Cw16 xpixel1_g IREF 0.005f
Cw17 IREF xpixel0_g 1e-17
Cw18 IREF PD0 1e-16
Cw19 CALG0 xpixel0_g 20a
Cw20 xpixel1_g CALD1 0.03f
Cw25 IREF COL 0.04f
Cw26 COL IREF 2e-17
Cw21 CLAMPB0 xpixel0_g 5e-18
Cw22 CALG1 PD1 7a
Cw23 PD0 CALD0 2e-18
Cw24 CLAMPB1 PD1 0.011f
.ends core
