* Stored-gate droop of one pixel
.include $ROOT/benches/rowlines.inc

* Slot and record window
* The window opens 50 us after the slot's join at cycle 685, once the log
* node is back from its float. Before that G follows the recovering log node
* through ML's gate capacitance, which is coupling, not charge lost from G.
.param tcyc=100n tslot=20u thold={tslot+483*tcyc} tjoin={tslot+685*tcyc}
.param tstart={tjoin+50u} twindow=1m tstop={tstart+twindow+2u}
.csparam tstart={tstart}
.csparam twindow={twindow}
.csparam tstop={tstop}

* Light and test current
* At 1 nA the log node recovers from its float within the window and pulls G
* up through ML's gate capacitance, which makes this the worse light for G.
.param light=1n itest=0

.include $ROOT/benches/pixel_setup.inc

* One slot and no read
xrow SEL SELB CALG CALD CALS CALSB CLAMPB rowlines tcal={tslot}

* Test current into G, zero in the first run
* The second run charges G with itest from 1 us after hold, so the change in
* slope between the runs gives the capacitance of G.
itest 0 xpixel.g pwl(0 0 {thold+1u} 0 {thold+1.1u} {itest})

.control
set num_threads=1
save v(xpixel.g)
echo "itest_a time_s g_v" > droop.dat

* Record G every 20 us, without and with the test current
foreach current 0 1e-12
  alterparam itest=$current
  reset
  tran 20u $&tstop $&tstart 2u
  rusage time
  linearize v(xpixel.g)
  let point = 0
  while point < length(time)
    let tpoint = time[point]
    let gpoint = v(xpixel.g)[point]
    echo "$current $&tpoint $&gpoint" >> droop.dat
    let point = point + 1
  end
  destroy all
end
.endc
.end
