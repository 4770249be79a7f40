Ditcal buffer step settling and slew into 2 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/buffer.spice
.option gmin=1e-15

* supplies and bias unit
vdd vdd 0 {vdd}
ibias vdd vbn 5u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* column steps of 260 mV, then 600 mV for slew, with 10 ns edges
vcol col 0 pwl(0 0.77 0.5u 0.77 0.51u 1.03 2.5u 1.03 2.51u 0.77 4.5u 0.77 4.51u 1.2 5.5u 1.2 5.51u 0.6 6.5u 0.6)
rcol col inp 20k
ccol inp 0 100f

* unity gain follower into 2 pF
xdut vdd 0 inp out out vbn buffer
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1

.save v(out)
.control
set num_threads=1
tran 1n 6.5u

* final values after 2 us holds
meas tran final_rise find v(out) at=2.49u
meas tran final_fall find v(out) at=4.49u
let deviation_rise = abs(v(out) - final_rise)
let deviation_fall = abs(v(out) - final_fall)

* last exit from the 0.1 mV band
meas tran settled_rise when deviation_rise=1e-4 fall=last from=0.5u to=2.49u
meas tran settled_fall when deviation_fall=1e-4 fall=last from=2.5u to=4.49u
let settle_rise_ns = (settled_rise - 0.5u) * 1e9
let settle_fall_ns = (settled_fall - 2.5u) * 1e9
print settle_rise_ns settle_fall_ns

* slew on the large step
let slope = deriv(v(out)) * 1e-6
meas tran slew_rise_vus max slope from=4.5u to=5.5u
meas tran slew_fall_min min slope from=5.5u to=6.5u
let slew_fall_vus = -slew_fall_min
print slew_fall_vus
.endc
.end
