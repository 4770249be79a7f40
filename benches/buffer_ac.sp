Ditcal buffer loop gain in unity gain into 2 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/buffer.spice
.option gmin=1e-15

* supplies and bias unit
vdd vdd 0 {vdd}
ibias vdd vbn 5u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* column line as the source
vcol col 0 0.9
rcol col inp 20k
ccol inp 0 100f

* loop broken at INN
xdut vdd 0 inp inn out vbn buffer
lbreak out inn 1e9
cinject inn inject 1e9
vinject inject 0 dc 0 ac 1

* 2 pF sampling load
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1

.save v(out) v(inn)
.control
set num_threads=1
ac dec 40 10 1g
let loop_gain = -v(out)/v(inn)
wrdata buffer_loop.txt loop_gain
.endc
.end
