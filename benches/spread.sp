* Pixel-to-pixel spread after calibration
.include $ROOT/benches/rowlines.inc
.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice

* Slot and read timing
* Slots are packed every 512 cycles, closer than the sequencer's spacing. A row
* past cycle 484 holds only CALSB low, so it shares no line with the next slot.
* The first slot starts where the sequencer puts it: reset release (treset, as
* in rowlines), two synchronizer edges, STARTUP_CYCLES and the slot's own edge.
* The second pass follows the first at once, as the sequencer's next round would.
* At 100 nA a third pass runs after the scan, under host reads every 34 cycles
* (background_reads.inc), and a second scan follows it.
.param treset=15u startup=4000
.param tcyc=100n tslot={512*tcyc} tfirst={treset+(startup+3)*tcyc} tlen={16*tcyc}
.param tedge=0.2n rdrv=1.5k tramp=10u tsample=1.5u
.param tsecond={tfirst+16*tslot}
.param settle=3000u
.param tbase={tsecond+16*tslot+2048*tcyc}
.param tread={tbase+settle}
.param tthird={tread+16*tlen+1024*tcyc}
.param tread3={tthird+16*tslot+2048*tcyc+settle}
.csparam tbase={tbase}
.csparam tlen={tlen}
.csparam tslot={tslot}
.csparam tcyc={tcyc}
.csparam tgate1={tfirst+483.5*tcyc}
.csparam tgate2={tsecond+483.5*tcyc}

* Same light on every row
.param light=10p

.include $ROOT/benches/column_setup.inc
.options reltol=1e-4

xphoto0 PD0 0 photodiode current={light}
xphoto1 PD1 0 photodiode current={light}
xphoto2 PD2 0 photodiode current={light}
xphoto3 PD3 0 photodiode current={light}
xphoto4 PD4 0 photodiode current={light}
xphoto5 PD5 0 photodiode current={light}
xphoto6 PD6 0 photodiode current={light}
xphoto7 PD7 0 photodiode current={light}
xphoto8 PD8 0 photodiode current={light}
xphoto9 PD9 0 photodiode current={light}
xphoto10 PD10 0 photodiode current={light}
xphoto11 PD11 0 photodiode current={light}
xphoto12 PD12 0 photodiode current={light}
xphoto13 PD13 0 photodiode current={light}
xphoto14 PD14 0 photodiode current={light}
xphoto15 PD15 0 photodiode current={light}

* Calibrate every row in turn twice, then read them in order. At 100 nA
* calibrate them a third time under host reads, and read them again.
.include $ROOT/benches/background_reads.inc
xrow0 CALG0 CALD0 CALS0 CALSB0 CLAMPB0 calibration_lines tcal={tfirst+0*tslot} tcal2={tsecond+0*tslot} tcal3={tthird+0*tslot}
xrow1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 calibration_lines tcal={tfirst+1*tslot} tcal2={tsecond+1*tslot} tcal3={tthird+1*tslot}
xrow2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 calibration_lines tcal={tfirst+2*tslot} tcal2={tsecond+2*tslot} tcal3={tthird+2*tslot}
xrow3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 calibration_lines tcal={tfirst+3*tslot} tcal2={tsecond+3*tslot} tcal3={tthird+3*tslot}
xrow4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 calibration_lines tcal={tfirst+4*tslot} tcal2={tsecond+4*tslot} tcal3={tthird+4*tslot}
xrow5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 calibration_lines tcal={tfirst+5*tslot} tcal2={tsecond+5*tslot} tcal3={tthird+5*tslot}
xrow6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 calibration_lines tcal={tfirst+6*tslot} tcal2={tsecond+6*tslot} tcal3={tthird+6*tslot}
xrow7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 calibration_lines tcal={tfirst+7*tslot} tcal2={tsecond+7*tslot} tcal3={tthird+7*tslot}
xrow8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 calibration_lines tcal={tfirst+8*tslot} tcal2={tsecond+8*tslot} tcal3={tthird+8*tslot}
xrow9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 calibration_lines tcal={tfirst+9*tslot} tcal2={tsecond+9*tslot} tcal3={tthird+9*tslot}
xrow10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 calibration_lines tcal={tfirst+10*tslot} tcal2={tsecond+10*tslot} tcal3={tthird+10*tslot}
xrow11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 calibration_lines tcal={tfirst+11*tslot} tcal2={tsecond+11*tslot} tcal3={tthird+11*tslot}
xrow12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 calibration_lines tcal={tfirst+12*tslot} tcal2={tsecond+12*tslot} tcal3={tthird+12*tslot}
xrow13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 calibration_lines tcal={tfirst+13*tslot} tcal2={tsecond+13*tslot} tcal3={tthird+13*tslot}
xrow14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 calibration_lines tcal={tfirst+14*tslot} tcal2={tsecond+14*tslot} tcal3={tthird+14*tslot}
xrow15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 calibration_lines tcal={tfirst+15*tslot} tcal2={tsecond+15*tslot} tcal3={tthird+15*tslot}

* Breakpoints on the stored-gate reads, 50 ns after each CALG fall
vmark mark 0 pwl(0 0
+ {tfirst+0*tslot+483.5*tcyc} 0
+ {tfirst+1*tslot+483.5*tcyc} 0
+ {tfirst+2*tslot+483.5*tcyc} 0
+ {tfirst+3*tslot+483.5*tcyc} 0
+ {tfirst+4*tslot+483.5*tcyc} 0
+ {tfirst+5*tslot+483.5*tcyc} 0
+ {tfirst+6*tslot+483.5*tcyc} 0
+ {tfirst+7*tslot+483.5*tcyc} 0
+ {tfirst+8*tslot+483.5*tcyc} 0
+ {tfirst+9*tslot+483.5*tcyc} 0
+ {tfirst+10*tslot+483.5*tcyc} 0
+ {tfirst+11*tslot+483.5*tcyc} 0
+ {tfirst+12*tslot+483.5*tcyc} 0
+ {tfirst+13*tslot+483.5*tcyc} 0
+ {tfirst+14*tslot+483.5*tcyc} 0
+ {tfirst+15*tslot+483.5*tcyc} 0
+ {tsecond+0*tslot+483.5*tcyc} 0
+ {tsecond+1*tslot+483.5*tcyc} 0
+ {tsecond+2*tslot+483.5*tcyc} 0
+ {tsecond+3*tslot+483.5*tcyc} 0
+ {tsecond+4*tslot+483.5*tcyc} 0
+ {tsecond+5*tslot+483.5*tcyc} 0
+ {tsecond+6*tslot+483.5*tcyc} 0
+ {tsecond+7*tslot+483.5*tcyc} 0
+ {tsecond+8*tslot+483.5*tcyc} 0
+ {tsecond+9*tslot+483.5*tcyc} 0
+ {tsecond+10*tslot+483.5*tcyc} 0
+ {tsecond+11*tslot+483.5*tcyc} 0
+ {tsecond+12*tslot+483.5*tcyc} 0
+ {tsecond+13*tslot+483.5*tcyc} 0
+ {tsecond+14*tslot+483.5*tcyc} 0
+ {tsecond+15*tslot+483.5*tcyc} 0
+ {tthird+0*tslot+483.5*tcyc} 0
+ {tthird+1*tslot+483.5*tcyc} 0
+ {tthird+2*tslot+483.5*tcyc} 0
+ {tthird+3*tslot+483.5*tcyc} 0
+ {tthird+4*tslot+483.5*tcyc} 0
+ {tthird+5*tslot+483.5*tcyc} 0
+ {tthird+6*tslot+483.5*tcyc} 0
+ {tthird+7*tslot+483.5*tcyc} 0
+ {tthird+8*tslot+483.5*tcyc} 0
+ {tthird+9*tslot+483.5*tcyc} 0
+ {tthird+10*tslot+483.5*tcyc} 0
+ {tthird+11*tslot+483.5*tcyc} 0
+ {tthird+12*tslot+483.5*tcyc} 0
+ {tthird+13*tslot+483.5*tcyc} 0
+ {tthird+14*tslot+483.5*tcyc} 0
+ {tthird+15*tslot+483.5*tcyc} 0)
rmark mark 0 1meg

.control
set num_threads=1
* The core is simulated from its extraction, which is flat: a net x1/n of the
* schematic is x1_n there.
save v(OUT)
save v(xcolumn.xcore.xpixel0_g) v(xcolumn.xcore.xpixel1_g) v(xcolumn.xcore.xpixel2_g) v(xcolumn.xcore.xpixel3_g)
save v(xcolumn.xcore.xpixel4_g) v(xcolumn.xcore.xpixel5_g) v(xcolumn.xcore.xpixel6_g) v(xcolumn.xcore.xpixel7_g)
save v(xcolumn.xcore.xpixel8_g) v(xcolumn.xcore.xpixel9_g) v(xcolumn.xcore.xpixel10_g) v(xcolumn.xcore.xpixel11_g)
save v(xcolumn.xcore.xpixel12_g) v(xcolumn.xcore.xpixel13_g) v(xcolumn.xcore.xpixel14_g) v(xcolumn.xcore.xpixel15_g)
save v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(SEL4) v(SEL5) v(SEL6) v(SEL7)
save v(SEL8) v(SEL9) v(SEL10) v(SEL11) v(SEL12) v(SEL13) v(SEL14) v(SEL15)
echo "current_a row out_v" > spread.dat
echo "current_a row first_v second_v" > gates.dat
echo "row out_v" > background.dat
echo "row second_v third_v select_v" > holds.dat

* Run each light level on the same mismatch sample
* The last row calibrated waits 3 ms after its guard at 10 pA, so a log node
* released from VREF has settled to well under 0.1 mV, and 0.3 ms above.
* Only the 100 nA level goes on to the third pass, because COL moves furthest
* between a read and the idle cycle there.
let levels = vector(3)
let levels[0] = 10e-12
let levels[1] = 1e-9
let levels[2] = 100e-9
let waits = vector(3)
let waits[0] = 3000e-6
let waits[1] = 300e-6
let waits[2] = 300e-6
let thirds = 0*vector(3)
let thirds[2] = 1
let index = 0
while index < 3
  let level = levels[index]
  let wait = waits[index]
  let third = thirds[index]
  alterparam light = $&level
  alterparam settle = $&wait
  reset
  let tread = tbase + wait
  let tthird = tread + 16*tlen + 1024*tcyc
  let tread3 = tthird + 16*tslot + 2048*tcyc + wait
  let tstop = tread + 16*tlen + 1u
  if third > 0
    let tstop = tread3 + 16*tlen + 1u
  end
  tran 1u $&tstop 0 10u
  rusage time

  * Sample each row 1.5 us after its select
  let row = 0
  while row < 16
    let tsample = tread + row*tlen + 1.5u
    meas tran vsample find v(OUT) at=$&tsample
    echo "$&level $&row $&vsample" >> spread.dat
    if third > 0
      let tsample = tread3 + row*tlen + 1.5u
      meas tran vsample find v(OUT) at=$&tsample
      echo "$&row $&vsample" >> background.dat
    end
    let row = row + 1
  end

  * Read each stored gate just after its CALG fall in every pass, and note
  * whether a row was selected when the third pass's CALG fell
  let anysel = v(SEL0)+v(SEL1)+v(SEL2)+v(SEL3)+v(SEL4)+v(SEL5)+v(SEL6)+v(SEL7)+v(SEL8)+v(SEL9)+v(SEL10)+v(SEL11)+v(SEL12)+v(SEL13)+v(SEL14)+v(SEL15)
  let tgate = tgate1 + 0*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel0_g) at=$&tgate
  let tgate = tgate2 + 0*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel0_g) at=$&tgate
  echo "$&level 0 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 0*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel0_g) at=$&tgate
    let thold = tthird + 483*tcyc + 0*tslot
    meas tran selected find anysel at=$&thold
    echo "0 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 1*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel1_g) at=$&tgate
  let tgate = tgate2 + 1*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel1_g) at=$&tgate
  echo "$&level 1 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 1*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel1_g) at=$&tgate
    let thold = tthird + 483*tcyc + 1*tslot
    meas tran selected find anysel at=$&thold
    echo "1 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 2*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel2_g) at=$&tgate
  let tgate = tgate2 + 2*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel2_g) at=$&tgate
  echo "$&level 2 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 2*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel2_g) at=$&tgate
    let thold = tthird + 483*tcyc + 2*tslot
    meas tran selected find anysel at=$&thold
    echo "2 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 3*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel3_g) at=$&tgate
  let tgate = tgate2 + 3*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel3_g) at=$&tgate
  echo "$&level 3 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 3*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel3_g) at=$&tgate
    let thold = tthird + 483*tcyc + 3*tslot
    meas tran selected find anysel at=$&thold
    echo "3 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 4*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel4_g) at=$&tgate
  let tgate = tgate2 + 4*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel4_g) at=$&tgate
  echo "$&level 4 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 4*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel4_g) at=$&tgate
    let thold = tthird + 483*tcyc + 4*tslot
    meas tran selected find anysel at=$&thold
    echo "4 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 5*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel5_g) at=$&tgate
  let tgate = tgate2 + 5*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel5_g) at=$&tgate
  echo "$&level 5 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 5*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel5_g) at=$&tgate
    let thold = tthird + 483*tcyc + 5*tslot
    meas tran selected find anysel at=$&thold
    echo "5 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 6*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel6_g) at=$&tgate
  let tgate = tgate2 + 6*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel6_g) at=$&tgate
  echo "$&level 6 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 6*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel6_g) at=$&tgate
    let thold = tthird + 483*tcyc + 6*tslot
    meas tran selected find anysel at=$&thold
    echo "6 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 7*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel7_g) at=$&tgate
  let tgate = tgate2 + 7*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel7_g) at=$&tgate
  echo "$&level 7 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 7*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel7_g) at=$&tgate
    let thold = tthird + 483*tcyc + 7*tslot
    meas tran selected find anysel at=$&thold
    echo "7 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 8*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel8_g) at=$&tgate
  let tgate = tgate2 + 8*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel8_g) at=$&tgate
  echo "$&level 8 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 8*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel8_g) at=$&tgate
    let thold = tthird + 483*tcyc + 8*tslot
    meas tran selected find anysel at=$&thold
    echo "8 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 9*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel9_g) at=$&tgate
  let tgate = tgate2 + 9*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel9_g) at=$&tgate
  echo "$&level 9 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 9*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel9_g) at=$&tgate
    let thold = tthird + 483*tcyc + 9*tslot
    meas tran selected find anysel at=$&thold
    echo "9 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 10*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel10_g) at=$&tgate
  let tgate = tgate2 + 10*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel10_g) at=$&tgate
  echo "$&level 10 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 10*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel10_g) at=$&tgate
    let thold = tthird + 483*tcyc + 10*tslot
    meas tran selected find anysel at=$&thold
    echo "10 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 11*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel11_g) at=$&tgate
  let tgate = tgate2 + 11*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel11_g) at=$&tgate
  echo "$&level 11 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 11*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel11_g) at=$&tgate
    let thold = tthird + 483*tcyc + 11*tslot
    meas tran selected find anysel at=$&thold
    echo "11 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 12*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel12_g) at=$&tgate
  let tgate = tgate2 + 12*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel12_g) at=$&tgate
  echo "$&level 12 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 12*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel12_g) at=$&tgate
    let thold = tthird + 483*tcyc + 12*tslot
    meas tran selected find anysel at=$&thold
    echo "12 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 13*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel13_g) at=$&tgate
  let tgate = tgate2 + 13*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel13_g) at=$&tgate
  echo "$&level 13 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 13*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel13_g) at=$&tgate
    let thold = tthird + 483*tcyc + 13*tslot
    meas tran selected find anysel at=$&thold
    echo "13 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 14*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel14_g) at=$&tgate
  let tgate = tgate2 + 14*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel14_g) at=$&tgate
  echo "$&level 14 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 14*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel14_g) at=$&tgate
    let thold = tthird + 483*tcyc + 14*tslot
    meas tran selected find anysel at=$&thold
    echo "14 $&gsecond $&gthird $&selected" >> holds.dat
  end
  let tgate = tgate1 + 15*tslot
  meas tran gfirst find v(xcolumn.xcore.xpixel15_g) at=$&tgate
  let tgate = tgate2 + 15*tslot
  meas tran gsecond find v(xcolumn.xcore.xpixel15_g) at=$&tgate
  echo "$&level 15 $&gfirst $&gsecond" >> gates.dat
  if third > 0
    let tgate = tthird + 483.5*tcyc + 15*tslot
    meas tran gthird find v(xcolumn.xcore.xpixel15_g) at=$&tgate
    let thold = tthird + 483*tcyc + 15*tslot
    meas tran selected find anysel at=$&thold
    echo "15 $&gsecond $&gthird $&selected" >> holds.dat
  end
  destroy all
  setplot const
  let index = index + 1
end
.endc
.end
