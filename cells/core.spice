* Ditcal core: sixteen pixels and the column source

.subckt core VDD VSS COL IREF VREF VBK VBC VCL
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ CALG0 CALG1 CALG2 CALG3 CALG4 CALG5 CALG6 CALG7 CALG8 CALG9 CALG10 CALG11 CALG12 CALG13 CALG14 CALG15
+ CALD0 CALD1 CALD2 CALD3 CALD4 CALD5 CALD6 CALD7 CALD8 CALD9 CALD10 CALD11 CALD12 CALD13 CALD14 CALD15
+ CALS0 CALS1 CALS2 CALS3 CALS4 CALS5 CALS6 CALS7 CALS8 CALS9 CALS10 CALS11 CALS12 CALS13 CALS14 CALS15
+ CALSB0 CALSB1 CALSB2 CALSB3 CALSB4 CALSB5 CALSB6 CALSB7 CALSB8 CALSB9 CALSB10 CALSB11 CALSB12 CALSB13 CALSB14 CALSB15
+ CLAMPB0 CLAMPB1 CLAMPB2 CLAMPB3 CLAMPB4 CLAMPB5 CLAMPB6 CLAMPB7 CLAMPB8 CLAMPB9 CLAMPB10 CLAMPB11 CLAMPB12 CLAMPB13 CLAMPB14 CLAMPB15

* Pixels, one instance each so every pixel draws its own mismatch
xpixel0 VDD VSS PD0 COL IREF VREF VBK VBC SEL0 SELB0 CALG0 CALD0 CALS0 CALSB0 VCL CLAMPB0 pixel
xpixel1 VDD VSS PD1 COL IREF VREF VBK VBC SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 VCL CLAMPB1 pixel
xpixel2 VDD VSS PD2 COL IREF VREF VBK VBC SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 VCL CLAMPB2 pixel
xpixel3 VDD VSS PD3 COL IREF VREF VBK VBC SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 VCL CLAMPB3 pixel
xpixel4 VDD VSS PD4 COL IREF VREF VBK VBC SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 VCL CLAMPB4 pixel
xpixel5 VDD VSS PD5 COL IREF VREF VBK VBC SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 VCL CLAMPB5 pixel
xpixel6 VDD VSS PD6 COL IREF VREF VBK VBC SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 VCL CLAMPB6 pixel
xpixel7 VDD VSS PD7 COL IREF VREF VBK VBC SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 VCL CLAMPB7 pixel
xpixel8 VDD VSS PD8 COL IREF VREF VBK VBC SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 VCL CLAMPB8 pixel
xpixel9 VDD VSS PD9 COL IREF VREF VBK VBC SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 VCL CLAMPB9 pixel
xpixel10 VDD VSS PD10 COL IREF VREF VBK VBC SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 VCL CLAMPB10 pixel
xpixel11 VDD VSS PD11 COL IREF VREF VBK VBC SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 VCL CLAMPB11 pixel
xpixel12 VDD VSS PD12 COL IREF VREF VBK VBC SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 VCL CLAMPB12 pixel
xpixel13 VDD VSS PD13 COL IREF VREF VBK VBC SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 VCL CLAMPB13 pixel
xpixel14 VDD VSS PD14 COL IREF VREF VBK VBC SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 VCL CLAMPB14 pixel
xpixel15 VDD VSS PD15 COL IREF VREF VBK VBC SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 VCL CLAMPB15 pixel

* Column load
xsource VDD VSS COL VBK VBC column_source
.ends core
