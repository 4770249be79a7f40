* Core load on the reference lines

* Sixteen pixels and the column source, row lines from the bench
xcore VDD 0 COLP IREF VREF VBK VBC VCL
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ CALG0 CALG1 CALG2 CALG3 CALG4 CALG5 CALG6 CALG7 CALG8 CALG9 CALG10 CALG11 CALG12 CALG13 CALG14 CALG15
+ CALD0 CALD1 CALD2 CALD3 CALD4 CALD5 CALD6 CALD7 CALD8 CALD9 CALD10 CALD11 CALD12 CALD13 CALD14 CALD15
+ CALS0 CALS1 CALS2 CALS3 CALS4 CALS5 CALS6 CALS7 CALS8 CALS9 CALS10 CALS11 CALS12 CALS13 CALS14 CALS15
+ CALSB0 CALSB1 CALSB2 CALSB3 CALSB4 CALSB5 CALSB6 CALSB7 CALSB8 CALSB9 CALSB10 CALSB11 CALSB12 CALSB13 CALSB14 CALSB15
+ CLAMPB0 CLAMPB1 CLAMPB2 CLAMPB3 CLAMPB4 CLAMPB5 CLAMPB6 CLAMPB7 CLAMPB8 CLAMPB9 CLAMPB10 CLAMPB11 CLAMPB12 CLAMPB13 CLAMPB14 CLAMPB15
+ core

* Wiring outside the drawn core, as in the column
rcol COLP COL 30
ccol COL 0 9f
ciref IREF 0 9f
cvref VREF 0 9f
cvbk VBK 0 9f
cvbc VBC 0 9f
cvcl VCL 0 9f

* Light, brightest on the row under calibration
xphoto0 PD0 0 photodiode current=100n
xphoto1 PD1 0 photodiode current=10p
xphoto2 PD2 0 photodiode current=1n
xphoto3 PD3 0 photodiode current=1n
xphoto4 PD4 0 photodiode current=1n
xphoto5 PD5 0 photodiode current=1n
xphoto6 PD6 0 photodiode current=1n
xphoto7 PD7 0 photodiode current=1n
xphoto8 PD8 0 photodiode current=1n
xphoto9 PD9 0 photodiode current=1n
xphoto10 PD10 0 photodiode current=1n
xphoto11 PD11 0 photodiode current=1n
xphoto12 PD12 0 photodiode current=1n
xphoto13 PD13 0 photodiode current=1n
xphoto14 PD14 0 photodiode current=1n
xphoto15 PD15 0 photodiode current=1n
