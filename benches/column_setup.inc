* Column under test for the row benches

* Supply, bias current and sampling load
vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS pwl(0 0 10u 5u)
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

* Whole column, row lines from the bench
xcolumn VDD 0 IBIAS OUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ CALG0 CALG1 CALG2 CALG3 CALG4 CALG5 CALG6 CALG7 CALG8 CALG9 CALG10 CALG11 CALG12 CALG13 CALG14 CALG15
+ CALD0 CALD1 CALD2 CALD3 CALD4 CALD5 CALD6 CALD7 CALD8 CALD9 CALD10 CALD11 CALD12 CALD13 CALD14 CALD15
+ CALS0 CALS1 CALS2 CALS3 CALS4 CALS5 CALS6 CALS7 CALS8 CALS9 CALS10 CALS11 CALS12 CALS13 CALS14 CALS15
+ CALSB0 CALSB1 CALSB2 CALSB3 CALSB4 CALSB5 CALSB6 CALSB7 CALSB8 CALSB9 CALSB10 CALSB11 CALSB12 CALSB13 CALSB14 CALSB15
+ CLAMPB0 CLAMPB1 CLAMPB2 CLAMPB3 CLAMPB4 CLAMPB5 CLAMPB6 CLAMPB7 CLAMPB8 CLAMPB9 CLAMPB10 CLAMPB11 CLAMPB12 CLAMPB13 CLAMPB14 CLAMPB15
+ column
