* Stored-gate droop of one pixel of the drawn core
.include $ROOT/benches/rowlines.inc
.include $ROOT/build/bias.spice
.include $ROOT/build/buffer.spice

* Slot and record window, as in the column's droop bench
.param tcyc=100n tslot=20u thold={tslot+483*tcyc} tjoin={tslot+685*tcyc}
.param tstart={tjoin+50u} twindow=1m tstop={tstart+twindow+2u}
.csparam tstart={tstart}
.csparam twindow={twindow}
.csparam tstop={tstop}

* Light and test current
.param light=1n itest=0

.include $ROOT/benches/core_setup.inc

* Row 8 calibrates once and is never read. Every other row stays in the
* sequencer's reset state, with its log node tied to VREF.
xphoto8 PD8 0 photodiode current={light}
xrow8 SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 rowlines tcal={tslot}
xrow0 SEL0 SELB0 CALG0 CALD0 CALS0 CALSB0 CLAMPB0 rowlines treset=1
xrow1 SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 rowlines treset=1
xrow2 SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 rowlines treset=1
xrow3 SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 rowlines treset=1
xrow4 SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 rowlines treset=1
xrow5 SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 rowlines treset=1
xrow6 SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 rowlines treset=1
xrow7 SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 rowlines treset=1
xrow9 SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 rowlines treset=1
xrow10 SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 rowlines treset=1
xrow11 SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 rowlines treset=1
xrow12 SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 rowlines treset=1
xrow13 SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 rowlines treset=1
xrow14 SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 rowlines treset=1
xrow15 SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 rowlines treset=1

* Test current into G, zero in the first run
itest 0 xcore.xpixel8_g pwl(0 0 {thold+1u} 0 {thold+1.1u} {itest})

.control
set num_threads=1
save v(xcore.xpixel8_g)
echo "itest_a time_s g_v" > droop.dat

* Record G every 20 us, without and with the test current
foreach current 0 1e-12
  alterparam itest=$current
  reset
  tran 20u $&tstop $&tstart 2u
  rusage time
  linearize v(xcore.xpixel8_g)
  let point = 0
  while point < length(time)
    let tpoint = time[point]
    let gpoint = v(xcore.xpixel8_g)[point]
    echo "$current $&tpoint $&gpoint" >> droop.dat
    let point = point + 1
  end
  destroy all
end
.endc
.end
