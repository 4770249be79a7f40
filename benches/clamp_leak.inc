* Two pixels at 10 pA, one without its clamp, each with its own bias block

* Slots and read
* Both pixels are calibrated together where the sequencer puts the first slot,
* after the reference lines have settled from reset, then their log nodes
* settle for 6 ms, about eight time constants at 10 pA, before the read.
.param treset=15u startup=4000
.param tcyc=100n tslot={treset+(startup+3)*tcyc} tread={tslot+6m}
.csparam tread={tread}
.csparam tstop={tread+20u}

* Supply ramp and bias currents
vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS 5u
ibiasb VDD IBIASB 5u

* Pixel with its clamp, its bias block, column source and buffer
xpixel VDD 0 PD COL IREF VREF VBK VBC SEL SELB CALG CALD CALS CALSB VCL CLAMPB pixel
xbias VDD 0 IBIAS VBK VBC VBN IREF VREF VCL bias
xsource VDD 0 COL VBK VBC column_source
xbuffer VDD 0 COL OUT OUT VBN buffer
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

* Same pixel without its clamp
xbare VDD 0 PDB COLB IREFB VREFB VBKB VBCB SEL SELB CALG CALD CALS CALSB VCLB CLAMPB pixel_bare
xbiasb VDD 0 IBIASB VBKB VBCB VBNB IREFB VREFB VCLB bias
xsourceb VDD 0 COLB VBKB VBCB column_source
xbufferb VDD 0 COLB OUTB OUTB VBNB buffer
xloadb OUTB 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

* Estimated wiring, as in the pixel benches
ccol COL 0 45f
ciref IREF 0 45f
cvref VREF 0 45f
cvbk VBK 0 45f
cvbc VBC 0 45f
cvcl VCL 0 45f
ccolb COLB 0 45f
cirefb IREFB 0 45f
cvrefb VREFB 0 45f
cvbkb VBKB 0 45f
cvbcb VBCB 0 45f
cvclb VCLB 0 45f

* Light and one set of row lines for both
xphoto PD 0 photodiode current=10p
xphotob PDB 0 photodiode current=10p
xrow SEL SELB CALG CALD CALS CALSB CLAMPB rowlines tcal={tslot}

.control
set num_threads=1
save v(PD) v(PDB)
tran 10u $&tstop 0 20u
rusage time
meas tran clamped find v(PD) at=$&tread
meas tran bare find v(PDB) at=$&tread
echo "clamped_v bare_v" > clamp_leak.dat
echo "$&clamped $&bare" >> clamp_leak.dat
.endc
