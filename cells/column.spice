* Ditcal column: core, buffer, bias and estimated wiring

.subckt column VDD VSS IBIAS OUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ CALG0 CALG1 CALG2 CALG3 CALG4 CALG5 CALG6 CALG7 CALG8 CALG9 CALG10 CALG11 CALG12 CALG13 CALG14 CALG15
+ CALD0 CALD1 CALD2 CALD3 CALD4 CALD5 CALD6 CALD7 CALD8 CALD9 CALD10 CALD11 CALD12 CALD13 CALD14 CALD15
+ CALS0 CALS1 CALS2 CALS3 CALS4 CALS5 CALS6 CALS7 CALS8 CALS9 CALS10 CALS11 CALS12 CALS13 CALS14 CALS15
+ CALSB0 CALSB1 CALSB2 CALSB3 CALSB4 CALSB5 CALSB6 CALSB7 CALSB8 CALSB9 CALSB10 CALSB11 CALSB12 CALSB13 CALSB14 CALSB15
+ CLAMPB0 CLAMPB1 CLAMPB2 CLAMPB3 CLAMPB4 CLAMPB5 CLAMPB6 CLAMPB7 CLAMPB8 CLAMPB9 CLAMPB10 CLAMPB11 CLAMPB12 CLAMPB13 CLAMPB14 CLAMPB15

xcore VDD VSS COLP IREF VREF VBK VBC VCL
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ CALG0 CALG1 CALG2 CALG3 CALG4 CALG5 CALG6 CALG7 CALG8 CALG9 CALG10 CALG11 CALG12 CALG13 CALG14 CALG15
+ CALD0 CALD1 CALD2 CALD3 CALD4 CALD5 CALD6 CALD7 CALD8 CALD9 CALD10 CALD11 CALD12 CALD13 CALD14 CALD15
+ CALS0 CALS1 CALS2 CALS3 CALS4 CALS5 CALS6 CALS7 CALS8 CALS9 CALS10 CALS11 CALS12 CALS13 CALS14 CALS15
+ CALSB0 CALSB1 CALSB2 CALSB3 CALSB4 CALSB5 CALSB6 CALSB7 CALSB8 CALSB9 CALSB10 CALSB11 CALSB12 CALSB13 CALSB14 CALSB15
+ CLAMPB0 CLAMPB1 CLAMPB2 CLAMPB3 CLAMPB4 CLAMPB5 CLAMPB6 CLAMPB7 CLAMPB8 CLAMPB9 CLAMPB10 CLAMPB11 CLAMPB12 CLAMPB13 CLAMPB14 CLAMPB15
+ core
xbuffer VDD VSS COL OUT OUT VBN buffer
xbias VDD VSS IBIAS VBK VBC VBN IREF VREF VCL bias

* Estimated wiring outside the drawn core
* The core's own wiring comes from its extraction. Wire capacitance is taken
* as 0.15 fF/um (met1 or met2 with neighbours) and 0.5 Ohm/um.

* COL runs 60 um from the core's lower edge to the buffer
rcol COLP COL 30
ccol COL VSS 9f

* IREF, VREF, VBK, VBC and VCL each run 60 um from the bias block to the core's lower edge
ciref IREF VSS 9f
cvref VREF VSS 9f
cvbk VBK VSS 9f
cvbc VBC VSS 9f
cvcl VCL VSS 9f

* Each row line runs 80 um from its driver to the core's side
csel0 SEL0 VSS 12f
csel1 SEL1 VSS 12f
csel2 SEL2 VSS 12f
csel3 SEL3 VSS 12f
csel4 SEL4 VSS 12f
csel5 SEL5 VSS 12f
csel6 SEL6 VSS 12f
csel7 SEL7 VSS 12f
csel8 SEL8 VSS 12f
csel9 SEL9 VSS 12f
csel10 SEL10 VSS 12f
csel11 SEL11 VSS 12f
csel12 SEL12 VSS 12f
csel13 SEL13 VSS 12f
csel14 SEL14 VSS 12f
csel15 SEL15 VSS 12f
cselb0 SELB0 VSS 12f
cselb1 SELB1 VSS 12f
cselb2 SELB2 VSS 12f
cselb3 SELB3 VSS 12f
cselb4 SELB4 VSS 12f
cselb5 SELB5 VSS 12f
cselb6 SELB6 VSS 12f
cselb7 SELB7 VSS 12f
cselb8 SELB8 VSS 12f
cselb9 SELB9 VSS 12f
cselb10 SELB10 VSS 12f
cselb11 SELB11 VSS 12f
cselb12 SELB12 VSS 12f
cselb13 SELB13 VSS 12f
cselb14 SELB14 VSS 12f
cselb15 SELB15 VSS 12f
ccalg0 CALG0 VSS 12f
ccalg1 CALG1 VSS 12f
ccalg2 CALG2 VSS 12f
ccalg3 CALG3 VSS 12f
ccalg4 CALG4 VSS 12f
ccalg5 CALG5 VSS 12f
ccalg6 CALG6 VSS 12f
ccalg7 CALG7 VSS 12f
ccalg8 CALG8 VSS 12f
ccalg9 CALG9 VSS 12f
ccalg10 CALG10 VSS 12f
ccalg11 CALG11 VSS 12f
ccalg12 CALG12 VSS 12f
ccalg13 CALG13 VSS 12f
ccalg14 CALG14 VSS 12f
ccalg15 CALG15 VSS 12f
ccald0 CALD0 VSS 12f
ccald1 CALD1 VSS 12f
ccald2 CALD2 VSS 12f
ccald3 CALD3 VSS 12f
ccald4 CALD4 VSS 12f
ccald5 CALD5 VSS 12f
ccald6 CALD6 VSS 12f
ccald7 CALD7 VSS 12f
ccald8 CALD8 VSS 12f
ccald9 CALD9 VSS 12f
ccald10 CALD10 VSS 12f
ccald11 CALD11 VSS 12f
ccald12 CALD12 VSS 12f
ccald13 CALD13 VSS 12f
ccald14 CALD14 VSS 12f
ccald15 CALD15 VSS 12f
ccals0 CALS0 VSS 12f
ccals1 CALS1 VSS 12f
ccals2 CALS2 VSS 12f
ccals3 CALS3 VSS 12f
ccals4 CALS4 VSS 12f
ccals5 CALS5 VSS 12f
ccals6 CALS6 VSS 12f
ccals7 CALS7 VSS 12f
ccals8 CALS8 VSS 12f
ccals9 CALS9 VSS 12f
ccals10 CALS10 VSS 12f
ccals11 CALS11 VSS 12f
ccals12 CALS12 VSS 12f
ccals13 CALS13 VSS 12f
ccals14 CALS14 VSS 12f
ccals15 CALS15 VSS 12f
ccalsb0 CALSB0 VSS 12f
ccalsb1 CALSB1 VSS 12f
ccalsb2 CALSB2 VSS 12f
ccalsb3 CALSB3 VSS 12f
ccalsb4 CALSB4 VSS 12f
ccalsb5 CALSB5 VSS 12f
ccalsb6 CALSB6 VSS 12f
ccalsb7 CALSB7 VSS 12f
ccalsb8 CALSB8 VSS 12f
ccalsb9 CALSB9 VSS 12f
ccalsb10 CALSB10 VSS 12f
ccalsb11 CALSB11 VSS 12f
ccalsb12 CALSB12 VSS 12f
ccalsb13 CALSB13 VSS 12f
ccalsb14 CALSB14 VSS 12f
ccalsb15 CALSB15 VSS 12f
cclampb0 CLAMPB0 VSS 12f
cclampb1 CLAMPB1 VSS 12f
cclampb2 CLAMPB2 VSS 12f
cclampb3 CLAMPB3 VSS 12f
cclampb4 CLAMPB4 VSS 12f
cclampb5 CLAMPB5 VSS 12f
cclampb6 CLAMPB6 VSS 12f
cclampb7 CLAMPB7 VSS 12f
cclampb8 CLAMPB8 VSS 12f
cclampb9 CLAMPB9 VSS 12f
cclampb10 CLAMPB10 VSS 12f
cclampb11 CLAMPB11 VSS 12f
cclampb12 CLAMPB12 VSS 12f
cclampb13 CLAMPB13 VSS 12f
cclampb14 CLAMPB14 VSS 12f
cclampb15 CLAMPB15 VSS 12f
.ends column
