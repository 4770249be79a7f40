Ditcal buffer unity-gain input range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/buffer.spice
.option gmin=1e-15

* supplies and bias unit
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
ibias vdd_bias vbn 5u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* unity gain follower into 2 pF
vin inp 0 0.9
xdut vdd 0 inp out out vbn buffer
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1

.save v(out) v(inp) i(vdd) i(vbias)
.control
set num_threads=1

* sweep the input
dc vin 0.5 1.4 0.005
let error_mv = (v(out) - v(inp)) * 1000
let supply_ua = -(i(vdd) + i(vbias)) * 1e6
meas dc offset_mv find error_mv at=0.9
meas dc idd_ua find supply_ua at=0.9

* worst deviation from the 0.9 V offset over 0.54 to 1.30 V
let deviation_mv = abs(error_mv - offset_mv)
meas dc range_error_mv max deviation_mv from=0.54 to=1.30
.endc
.end
