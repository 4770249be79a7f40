* Pixel nodes at four light levels
.include $ROOT/benches/rowlines.inc
.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice

* Slot and read timing
* Slots are packed every 512 cycles, closer than the sequencer's spacing. A row
* past cycle 484 holds only CALSB low, so it shares no line with the next slot.
* The first slot starts where the sequencer puts it: reset release (treset, as
* in rowlines), two synchronizer edges, STARTUP_CYCLES and the slot's own edge.
.param treset=15u startup=4000
* Each read selects its row for 16 cycles and leaves one idle cycle after it.
.param tcyc=100n tslot={512*tcyc} tfirst={treset+(startup+3)*tcyc} tlen={16*tcyc} tstep={17*tcyc}
.param tread={tfirst+16*tslot+2048*tcyc+4000u}
.param tstop={tread+4*tstep+1u}
.csparam tread={tread}
.csparam tlen={tlen}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tfirst={tfirst}
.csparam tslot={tslot}
.csparam tcyc={tcyc}

* Light on each row
.func light(row) {10p*pwr(10, 4*row/15)}

.include $ROOT/benches/column_setup.inc
.options reltol=1e-4

* Light on each row, darkest on row 0, calibrated first
xphoto0 PD0 0 photodiode current={light(0)}
xphoto1 PD1 0 photodiode current={light(1)}
xphoto2 PD2 0 photodiode current={light(2)}
xphoto3 PD3 0 photodiode current={light(3)}
xphoto4 PD4 0 photodiode current={light(4)}
xphoto5 PD5 0 photodiode current={light(5)}
xphoto6 PD6 0 photodiode current={light(6)}
xphoto7 PD7 0 photodiode current={light(7)}
xphoto8 PD8 0 photodiode current={light(8)}
xphoto9 PD9 0 photodiode current={light(9)}
xphoto10 PD10 0 photodiode current={light(10)}
xphoto11 PD11 0 photodiode current={light(11)}
xphoto12 PD12 0 photodiode current={light(12)}
xphoto13 PD13 0 photodiode current={light(13)}
xphoto14 PD14 0 photodiode current={light(14)}
xphoto15 PD15 0 photodiode current={light(15)}

* Calibrate every row in turn, then read rows 0, 5, 10 and 15
xrow0 SEL0 SELB0 CALG0 CALD0 CALS0 CALSB0 CLAMPB0 rowlines tcal={tfirst+0*tslot} tread={tread+0*tstep}
xrow1 SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 rowlines tcal={tfirst+1*tslot}
xrow2 SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 rowlines tcal={tfirst+2*tslot}
xrow3 SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 rowlines tcal={tfirst+3*tslot}
xrow4 SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 rowlines tcal={tfirst+4*tslot}
xrow5 SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 rowlines tcal={tfirst+5*tslot} tread={tread+1*tstep}
xrow6 SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 rowlines tcal={tfirst+6*tslot}
xrow7 SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 rowlines tcal={tfirst+7*tslot}
xrow8 SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 rowlines tcal={tfirst+8*tslot}
xrow9 SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 rowlines tcal={tfirst+9*tslot}
xrow10 SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 rowlines tcal={tfirst+10*tslot} tread={tread+2*tstep}
xrow11 SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 rowlines tcal={tfirst+11*tslot}
xrow12 SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 rowlines tcal={tfirst+12*tslot}
xrow13 SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 rowlines tcal={tfirst+13*tslot}
xrow14 SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 rowlines tcal={tfirst+14*tslot}
xrow15 SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 rowlines tcal={tfirst+15*tslot} tread={tread+3*tstep}

.control
set num_threads=1
save v(OUT) v(xcolumn.colp) v(xcolumn.vref)
save v(PD0) v(xcolumn.xcore.xpixel0_g) v(xcolumn.xcore.xpixel0_sf) v(xcolumn.xcore.xpixel0_ms)
save v(PD5) v(xcolumn.xcore.xpixel5_g) v(xcolumn.xcore.xpixel5_sf) v(xcolumn.xcore.xpixel5_ms)
save v(PD10) v(xcolumn.xcore.xpixel10_g) v(xcolumn.xcore.xpixel10_sf) v(xcolumn.xcore.xpixel10_ms)
save v(PD15) v(xcolumn.xcore.xpixel15_g) v(xcolumn.xcore.xpixel15_sf) v(xcolumn.xcore.xpixel15_ms)
tran 1u $&tstop 0 2u
rusage time

* Sample each pixel in its slot and at its read
* The load source sits at VREF while the diode settles (cycle 482), and G is
* held from cycle 483. G is taken half a cycle later, before CALD and CALS fall.
echo "row current_a ms_cal_v g_hold_v g_v pd_v sf_v col_v out_v" > probe.dat

* Row 0
let tms = tfirst + 0*tslot + 482*tcyc
let thold = tfirst + 0*tslot + 483.5*tcyc
let tsample = tread + 0*tstep + 1.5u
meas tran ms_cal find v(xcolumn.xcore.xpixel0_ms) at=$&tms
meas tran g_hold find v(xcolumn.xcore.xpixel0_g) at=$&thold
meas tran g_read find v(xcolumn.xcore.xpixel0_g) at=$&tsample
meas tran pd_read find v(PD0) at=$&tsample
meas tran sf_read find v(xcolumn.xcore.xpixel0_sf) at=$&tsample
meas tran col_read find v(xcolumn.colp) at=$&tsample
meas tran out_read find v(OUT) at=$&tsample
let current = 10p * 10^(4*0/15)
echo "0 $&current $&ms_cal $&g_hold $&g_read $&pd_read $&sf_read $&col_read $&out_read" >> probe.dat

* Row 5
let tms = tfirst + 5*tslot + 482*tcyc
let thold = tfirst + 5*tslot + 483.5*tcyc
let tsample = tread + 1*tstep + 1.5u
meas tran ms_cal find v(xcolumn.xcore.xpixel5_ms) at=$&tms
meas tran g_hold find v(xcolumn.xcore.xpixel5_g) at=$&thold
meas tran g_read find v(xcolumn.xcore.xpixel5_g) at=$&tsample
meas tran pd_read find v(PD5) at=$&tsample
meas tran sf_read find v(xcolumn.xcore.xpixel5_sf) at=$&tsample
meas tran col_read find v(xcolumn.colp) at=$&tsample
meas tran out_read find v(OUT) at=$&tsample
let current = 10p * 10^(4*5/15)
echo "5 $&current $&ms_cal $&g_hold $&g_read $&pd_read $&sf_read $&col_read $&out_read" >> probe.dat

* Row 10
let tms = tfirst + 10*tslot + 482*tcyc
let thold = tfirst + 10*tslot + 483.5*tcyc
let tsample = tread + 2*tstep + 1.5u
meas tran ms_cal find v(xcolumn.xcore.xpixel10_ms) at=$&tms
meas tran g_hold find v(xcolumn.xcore.xpixel10_g) at=$&thold
meas tran g_read find v(xcolumn.xcore.xpixel10_g) at=$&tsample
meas tran pd_read find v(PD10) at=$&tsample
meas tran sf_read find v(xcolumn.xcore.xpixel10_sf) at=$&tsample
meas tran col_read find v(xcolumn.colp) at=$&tsample
meas tran out_read find v(OUT) at=$&tsample
let current = 10p * 10^(4*10/15)
echo "10 $&current $&ms_cal $&g_hold $&g_read $&pd_read $&sf_read $&col_read $&out_read" >> probe.dat

* Row 15
let tms = tfirst + 15*tslot + 482*tcyc
let thold = tfirst + 15*tslot + 483.5*tcyc
let tsample = tread + 3*tstep + 1.5u
meas tran ms_cal find v(xcolumn.xcore.xpixel15_ms) at=$&tms
meas tran g_hold find v(xcolumn.xcore.xpixel15_g) at=$&thold
meas tran g_read find v(xcolumn.xcore.xpixel15_g) at=$&tsample
meas tran pd_read find v(PD15) at=$&tsample
meas tran sf_read find v(xcolumn.xcore.xpixel15_sf) at=$&tsample
meas tran col_read find v(xcolumn.colp) at=$&tsample
meas tran out_read find v(OUT) at=$&tsample
let current = 10p * 10^(4*15/15)
echo "15 $&current $&ms_cal $&g_hold $&g_read $&pd_read $&sf_read $&col_read $&out_read" >> probe.dat
.endc
.end
