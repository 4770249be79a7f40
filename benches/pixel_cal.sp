* Supply switch leakage in calibration
.include $ROOT/benches/rowlines.inc

* Slot timing, checked near the end of the diode phase
.param tcyc=100n tslot=20u
.param tcheck={tslot+480*tcyc} tstop={tslot+490*tcyc}
.csparam tcheck={tcheck}
.csparam tstop={tstop}
.param light=1n

.include $ROOT/benches/pixel_setup.inc

* One slot and no read
xrow SEL SELB CALG CALD CALS CALSB CLAMPB rowlines tcal={tslot}

.control
set num_threads=1
save v(VDD) v(CALD) v(xpixel.d)
+ @m.xpixel.xsv.msky130_fd_pr__pfet_01v8[id] @m.xpixel.xsv.msky130_fd_pr__pfet_01v8[ibd]
+ @m.xpixel.xsv.msky130_fd_pr__pfet_01v8[igidl] @m.xpixel.xsv.msky130_fd_pr__pfet_01v8[isub]
tran 0.1u $&tstop 0 1u

* Sum SV's drain current from its channel, junction, GIDL and impact parts
* The model gives no terminal current in a transient. With these signs the sum
* is the current that SV delivers into D, as an ammeter in its drain reads it.
meas tran sv_channel find @m.xpixel.xsv.msky130_fd_pr__pfet_01v8[id] at=$&tcheck
meas tran sv_junction find @m.xpixel.xsv.msky130_fd_pr__pfet_01v8[ibd] at=$&tcheck
meas tran sv_gidl find @m.xpixel.xsv.msky130_fd_pr__pfet_01v8[igidl] at=$&tcheck
meas tran sv_impact find @m.xpixel.xsv.msky130_fd_pr__pfet_01v8[isub] at=$&tcheck
let sv_leak_pa = (sv_channel - sv_junction + sv_gidl + sv_impact)*1e12
print sv_leak_pa

* Report the switch's bias
meas tran vdd_cal find v(VDD) at=$&tcheck
meas tran cald_cal find v(CALD) at=$&tcheck
meas tran d_cal find v(xpixel.d) at=$&tcheck
let sv_vsg_v = vdd_cal - cald_cal
let sv_vsd_v = vdd_cal - d_cal
print sv_vsg_v sv_vsd_v
.endc
.end
