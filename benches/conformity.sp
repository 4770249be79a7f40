* Column conformity and swing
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
.param tstop={tread+16*tstep+1u}
.csparam tread={tread}
.csparam tlen={tlen}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tslotend={tfirst+15*tslot+482*tcyc}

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

* Calibrate every row in turn, then read them in order
xrow0 SEL0 SELB0 CALG0 CALD0 CALS0 CALSB0 CLAMPB0 rowlines tcal={tfirst+0*tslot} tread={tread+0*tstep}
xrow1 SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 rowlines tcal={tfirst+1*tslot} tread={tread+1*tstep}
xrow2 SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 rowlines tcal={tfirst+2*tslot} tread={tread+2*tstep}
xrow3 SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 rowlines tcal={tfirst+3*tslot} tread={tread+3*tstep}
xrow4 SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 rowlines tcal={tfirst+4*tslot} tread={tread+4*tstep}
xrow5 SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 rowlines tcal={tfirst+5*tslot} tread={tread+5*tstep}
xrow6 SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 rowlines tcal={tfirst+6*tslot} tread={tread+6*tstep}
xrow7 SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 rowlines tcal={tfirst+7*tslot} tread={tread+7*tstep}
xrow8 SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 rowlines tcal={tfirst+8*tslot} tread={tread+8*tstep}
xrow9 SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 rowlines tcal={tfirst+9*tslot} tread={tread+9*tstep}
xrow10 SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 rowlines tcal={tfirst+10*tslot} tread={tread+10*tstep}
xrow11 SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 rowlines tcal={tfirst+11*tslot} tread={tread+11*tstep}
xrow12 SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 rowlines tcal={tfirst+12*tslot} tread={tread+12*tstep}
xrow13 SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 rowlines tcal={tfirst+13*tslot} tread={tread+13*tstep}
xrow14 SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 rowlines tcal={tfirst+14*tslot} tread={tread+14*tstep}
xrow15 SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 rowlines tcal={tfirst+15*tslot} tread={tread+15*tstep}

.control
set num_threads=1
* The core is simulated from its extraction, which is flat: a net x1/n of the
* schematic is x1_n there, and its devices carry no schematic names.
save v(OUT) v(PD0) v(xcolumn.xcore.xpixel15_ms) v(xcolumn.vref) v(VDD) v(xcolumn.colp)
save v(xcolumn.xcore.xsource_top) v(xcolumn.xcore.xsource_mid)
tran 1u $&tstop 0 2u
rusage time

* Sample each row 1.5 us after its select
echo "row current_a out_v" > conformity.dat
let row = 0
while row < 16
  let tsample = tread + row*tstep + 1.5u
  meas tran vsample find v(OUT) at=$&tsample
  let current = 10p * 10^(4*row/15)
  echo "$&row $&current $&vsample" >> conformity.dat
  let row = row + 1
end

* Check that the darkest log node has settled before the reads
let tbefore = tread - 100u
meas tran pd_before find v(PD0) at=$&tbefore
meas tran pd_start find v(PD0) at=$&tread
let dark_drift_mv = (pd_start - pd_before)*1000
print dark_drift_mv

* Check the bright row's load source at the end of its slot
meas tran ms_end find v(xcolumn.xcore.xpixel15_ms) at=$&tslotend
meas tran vref_end find v(xcolumn.vref) at=$&tslotend
let ms_vref_mv = (ms_end - vref_end)*1000
print ms_vref_mv
 
* Check the column source's drops at the darkest and brightest reads
let vsd_main = v(xcolumn.xcore.xsource_top) - v(xcolumn.xcore.xsource_mid)
let vsd_cascode = v(xcolumn.xcore.xsource_mid) - v(xcolumn.colp)
let tdark = tread + 1.5u
let tbright = tread + 15*tstep + 1.5u
meas tran col_dark_v find v(xcolumn.colp) at=$&tdark
meas tran col_bright_v find v(xcolumn.colp) at=$&tbright
meas tran vdd_read find v(VDD) at=$&tdark
meas tran main_dark find vsd_main at=$&tdark
meas tran cascode_dark find vsd_cascode at=$&tdark
meas tran main_bright find vsd_main at=$&tbright
meas tran cascode_bright find vsd_cascode at=$&tbright
let vdd_minus_col_mv = (vdd_read - col_dark_v)*1000
let main_vsd_mv = 1000*min(main_dark, main_bright)
let cascode_vsd_mv = 1000*min(cascode_dark, cascode_bright)
print vdd_minus_col_mv main_vsd_mv cascode_vsd_mv
.endc
.end
