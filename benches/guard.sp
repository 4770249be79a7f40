* Log node error at the end of the calibration guard
.include $ROOT/benches/rowlines.inc

* Slot timing
* The first slot calibrates G from power-up. The second comes once the log
* node has settled, and the guard follows its join cycle.
.param tcyc=100n tslot=20u tslot2=6m join=685 guard=5120
.param tguard={tslot2+(join+guard)*tcyc}
.param tlate={tguard+3m} tstop={tguard+6.1m}
.csparam tcyc={tcyc}
.csparam join={join}
.csparam tslot2={tslot2}
.csparam tguard={tguard}
.csparam tlate={tlate}
.csparam tstop={tstop}
.param light=10p

.include $ROOT/benches/pixel_setup.inc

xrow SEL SELB CALG CALD CALS CALSB CLAMPB rowlines tcal={tslot} tcal2={tslot2} join={join}

.control
set num_threads=1
save v(PD)
echo "light_a point time_s pd_v" > guard.dat

* Run the dark end of the guard budget
foreach level 10e-12 30e-12
  alterparam light=$level
  reset
  tran 1u $&tstop 0 5u
  rusage time

  * Sample the log node before the slot, after CALSB falls, either side of
  * the join, and at the end of the guard
  let times = vector(5)
  let times[0] = tslot2 - 1u
  let times[1] = tslot2 + 1u
  let times[2] = tslot2 + (join-0.5)*tcyc
  let times[3] = tslot2 + (join+5)*tcyc
  let times[4] = tguard
  let point = 0
  while point < 5
    let tpoint = times[point]
    meas tran pdpoint find v(PD) at=$&tpoint
    echo "$level $&point $&tpoint $&pdpoint" >> guard.dat
    let point = point + 1
  end

  * Sample the settled log node long after, every 100 us
  let step = 0
  while step <= 30
    let tpoint = tlate + step*100u
    meas tran pdpoint find v(PD) at=$&tpoint
    echo "$level 5 $&tpoint $&pdpoint" >> guard.dat
    let step = step + 1
  end
  destroy all
end
.endc
.end
