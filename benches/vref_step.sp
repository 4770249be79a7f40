* VREF after the precharge charge of a slot start
.include $ROOT/benches/rowlines.inc
.include $ROOT/cells/core.spice

* Slot timing
* Every row leaves reset at 15 us, and row 0, the brightest, starts its slot at tslot.
.param tcyc=100n tslot=18u tstop={tslot+6u}
.csparam tslot={tslot}
.csparam tstop={tstop}

* Supplies and bias block
vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS pwl(0 0 10u 5u)
xbias VDD 0 IBIAS VBK VBC VBN IREF VREF VCL bias

.include $ROOT/benches/vref_load.inc

* Row 0 calibrates, the others stay in hold
xrow0 SEL0 SELB0 CALG0 CALD0 CALS0 CALSB0 CLAMPB0 rowlines tcal={tslot}
xrow1 SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 rowlines
xrow2 SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 rowlines
xrow3 SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 rowlines
xrow4 SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 rowlines
xrow5 SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 rowlines
xrow6 SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 rowlines
xrow7 SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 rowlines
xrow8 SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 rowlines
xrow9 SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 rowlines
xrow10 SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 rowlines
xrow11 SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 rowlines
xrow12 SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 rowlines
xrow13 SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 rowlines
xrow14 SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 rowlines
xrow15 SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 rowlines

.control
set num_threads=1
save v(VREF) v(CALS0) v(xcore.xpixel0_g) i(vdd)
tran 1n $&tstop 0 2n

* Charge that row 0 returns into VREF, from G's fall after its precharge
meas tran g_peak max v(xcore.xpixel0_g) from=$&tslot to=$&tstop
meas tran g_end find v(xcore.xpixel0_g) at=$&tstop
let g_drop_v = g_peak - g_end
print g_drop_v

* Record VREF and CALS0 for the script
wrdata vref_step.txt v(VREF) v(CALS0)
.endc
.end
