* Row-to-row settling of the column output
.include $ROOT/benches/rowlines.inc
.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice

* Slot and read timing, each row selected for 5 us
* Slots are packed every 512 cycles, closer than the sequencer's spacing. A row
* past cycle 484 holds only CALSB low, so it shares no line with the next slot.
* The first slot starts where the sequencer puts it: reset release (treset, as
* in rowlines), two synchronizer edges, STARTUP_CYCLES and the slot's own edge.
.param treset=15u startup=4000
.param tcyc=100n tslot={512*tcyc} tfirst={treset+(startup+3)*tcyc} tlen=5u
.param tread={tfirst+16*tslot+2048*tcyc+4000u}
.param tstop={tread+16*tlen+1u}
.csparam tread={tread}
.csparam tlen={tlen}
.csparam tstop={tstop}

.include $ROOT/benches/column_setup.inc
.options reltol=1e-4

* Light pattern for steps both ways between 10 pA and 100 nA, and onto 1 nA

xphoto0 PD0 0 photodiode current=10p
xphoto1 PD1 0 photodiode current=100n
xphoto2 PD2 0 photodiode current=10p
xphoto3 PD3 0 photodiode current=1n
xphoto4 PD4 0 photodiode current=100n
xphoto5 PD5 0 photodiode current=1n
xphoto6 PD6 0 photodiode current=10p
xphoto7 PD7 0 photodiode current=1n
xphoto8 PD8 0 photodiode current=10p
xphoto9 PD9 0 photodiode current=100n
xphoto10 PD10 0 photodiode current=10p
xphoto11 PD11 0 photodiode current=1n
xphoto12 PD12 0 photodiode current=100n
xphoto13 PD13 0 photodiode current=1n
xphoto14 PD14 0 photodiode current=10p
xphoto15 PD15 0 photodiode current=1n

* Calibrate the darkest rows first, then read rows 0 to 15 back to back
xrow0 SEL0 SELB0 CALG0 CALD0 CALS0 CALSB0 CLAMPB0 rowlines tcal={tfirst+0*tslot} tread={tread+0*tlen} tlen={tlen}
xrow1 SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 rowlines tcal={tfirst+12*tslot} tread={tread+1*tlen} tlen={tlen}
xrow2 SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 rowlines tcal={tfirst+1*tslot} tread={tread+2*tlen} tlen={tlen}
xrow3 SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 rowlines tcal={tfirst+6*tslot} tread={tread+3*tlen} tlen={tlen}
xrow4 SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 rowlines tcal={tfirst+13*tslot} tread={tread+4*tlen} tlen={tlen}
xrow5 SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 rowlines tcal={tfirst+7*tslot} tread={tread+5*tlen} tlen={tlen}
xrow6 SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 rowlines tcal={tfirst+2*tslot} tread={tread+6*tlen} tlen={tlen}
xrow7 SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 rowlines tcal={tfirst+8*tslot} tread={tread+7*tlen} tlen={tlen}
xrow8 SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 rowlines tcal={tfirst+3*tslot} tread={tread+8*tlen} tlen={tlen}
xrow9 SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 rowlines tcal={tfirst+14*tslot} tread={tread+9*tlen} tlen={tlen}
xrow10 SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 rowlines tcal={tfirst+4*tslot} tread={tread+10*tlen} tlen={tlen}
xrow11 SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 rowlines tcal={tfirst+9*tslot} tread={tread+11*tlen} tlen={tlen}
xrow12 SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 rowlines tcal={tfirst+15*tslot} tread={tread+12*tlen} tlen={tlen}
xrow13 SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 rowlines tcal={tfirst+10*tslot} tread={tread+13*tlen} tlen={tlen}
xrow14 SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 rowlines tcal={tfirst+5*tslot} tread={tread+14*tlen} tlen={tlen}
xrow15 SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 rowlines tcal={tfirst+11*tslot} tread={tread+15*tlen} tlen={tlen}

.control
set num_threads=1
save v(OUT)
tran 1u $&tstop 0 10u
rusage time

* Sample each row 1.5 us after its select and just before the next one
echo "row current_a early_v late_v" > settling.dat
let current = vector(16)
let current[0] = 1e-11
let current[1] = 1e-07
let current[2] = 1e-11
let current[3] = 1e-09
let current[4] = 1e-07
let current[5] = 1e-09
let current[6] = 1e-11
let current[7] = 1e-09
let current[8] = 1e-11
let current[9] = 1e-07
let current[10] = 1e-11
let current[11] = 1e-09
let current[12] = 1e-07
let current[13] = 1e-09
let current[14] = 1e-11
let current[15] = 1e-09
let row = 0
while row < 16
  let tearly = tread + row*tlen + 1.5u
  let tlate = tread + row*tlen + 4.999u
  meas tran vearly find v(OUT) at=$&tearly
  meas tran vlate find v(OUT) at=$&tlate
  let level = current[row]
  echo "$&row $&level $&vearly $&vlate" >> settling.dat
  let row = row + 1
end

* Keep the output from 1 us before row 1's select to the end of row 2
* These are the steps from 10 pA onto 100 nA and back. Time is taken from
* row 1's select, and only the solver's own points are written, starting
* with the last one before the window.
let tselect = tread + tlen
let before = time lt (tselect - 1u)
let inside = time le (tread + 3*tlen)
let point = mean(before)*length(before) - 1
let last = mean(inside)*length(inside) - 1
if point < 0
  let point = 0
end
echo "time_s out_v" > step.dat
while point <= last
  let step_time = time[point] - tselect
  let step_out = v(OUT)[point]
  echo "$&step_time $&step_out" >> step.dat
  let point = point + 1
end
.endc
.end
