* Bias block DC operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/bias.spice
.include ../build/column_source.spice
.param vline=0.85
.param iload=1n
.option gmin=1e-15

* supplies, bias block on its own rail
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 5u

xdut vddb 0 ibias vbk vbc vbn iref vref vcl bias

* column source as the VBK and VBC load
xcol vdd 0 col vbk vbc column_source
vcol col 0 1.0

* reference line with 15 idle pixel switches
vline line 0 {vline}
rline iref line 1
xoff1 vdd 0 iref 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=15

* vref sinks the calibration current
iref_load 0 vref {iload}

.control
set num_threads=1
op
let vref_v = v(vref)
let vbn_v = v(vbn)
let vbk_v = v(vbk)
let vbc_v = v(vbc)
let iref_na = i(vline) * 1e9
let idd_bias_ua = -i(vddb) * 1e6
set vsink = "$&v(vref)"
print vref_v vbn_v vbk_v vbc_v iref_na idd_bias_ua

* source 0.2 uA for the output resistance
alterparam iload=-0.2u
reset
op
let vref_rout_ohm = ($vsink - v(vref)) / 0.201e-6
print vref_rout_ohm

alterparam iload=1n
alterparam vline=0.75
reset
op
let iref_075_na = i(vline) * 1e9
print iref_075_na
alterparam vline=0.95
reset
op
let iref_095_na = i(vline) * 1e9
print iref_095_na
.endc
.end
