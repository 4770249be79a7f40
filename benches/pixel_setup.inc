* One pixel with its bias block and loads

* Supply ramp and bias current
vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS 5u

* Pixel, bias block, column source and buffer into the sampling load
xpixel VDD 0 PD COL IREF VREF VBK VBC SEL SELB CALG CALD CALS CALSB VCL CLAMPB pixel
xbias VDD 0 IBIAS VBK VBC VBN IREF VREF VCL bias
xsource VDD 0 COL VBK VBC column_source
xbuffer VDD 0 COL OUT OUT VBN buffer
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

* Estimated wiring, as in the column
ccol COL 0 45f
ciref IREF 0 45f
cvref VREF 0 45f
cvbk VBK 0 45f
cvbc VBC 0 45f
cvcl VCL 0 45f
cpd PD 0 1.5f
csel SEL 0 15f
cselb SELB 0 15f
ccalg CALG 0 15f
ccald CALD 0 15f
ccals CALS 0 15f
ccalsb CALSB 0 15f
cclampb CLAMPB 0 15f

* Light on the log node
xphoto PD 0 photodiode current={light}
