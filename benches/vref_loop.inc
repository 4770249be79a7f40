* VREF follower loop in the core's calibration state

* Supplies and bias current
vdd VDD 0 {vdd}
ibias VDD IBIAS 5u

* Bias block with its shunt gate brought out for the probe
xbias VDD 0 IBIAS VBK VBC VBN IREF VREF VCL bias_probe

* Row lines held at one state each through a driver's resistance
.subckt rowstate SEL SELB CALG CALD CALS CALSB CLAMPB params: sel=0 cal=0
.param rdrv=1.5k
vsel seld 0 {sel*vdd}
vselb selbd 0 {(1-sel)*vdd}
vcalg calgd 0 {cal*vdd}
vcald caldd 0 {cal*vdd}
vcals calsd 0 {cal*vdd}
vcalsb calsbd 0 {(1-cal)*vdd}
vclampb clampbd 0 {(1-cal)*vdd}
rsel seld SEL {rdrv}
rselb selbd SELB {rdrv}
rcalg calgd CALG {rdrv}
rcald caldd CALD {rdrv}
rcals calsd CALS {rdrv}
rcalsb calsbd CALSB {rdrv}
rclampb clampbd CLAMPB {rdrv}
.ends rowstate

* Row 0 in its diode phase, row 1 selected, the others in hold
* The photodiodes' ramps start at zero, so the operating point is dark. Rows
* in hold reach VREF only through SR's junction, so their light does not matter.
xrow0 SEL0 SELB0 CALG0 CALD0 CALS0 CALSB0 CLAMPB0 rowstate cal=1
xrow1 SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 rowstate sel=1
xrow2 SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 rowstate
xrow3 SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 rowstate
xrow4 SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 rowstate
xrow5 SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 rowstate
xrow6 SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 rowstate
xrow7 SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 rowstate
xrow8 SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 rowstate
xrow9 SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 rowstate
xrow10 SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 rowstate
xrow11 SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 rowstate
xrow12 SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 rowstate
xrow13 SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 rowstate
xrow14 SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 rowstate
xrow15 SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 rowstate

* Injection levels of the two probe runs
.param vinj=1 iinj=0

.control
set num_threads=1
save v(VREF) v(xbias.x) v(xbias.xprobe) v.xbias.vprobe#branch
op
let vref_v = v(VREF)
print vref_v

* Return ratio by voltage injection
ac dec 40 1k 10g
let voltage_ratio = -v(xbias.x)/v(xbias.xprobe)

* Return ratio by current injection
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 10g
let load_current = -i(v.xbias.vprobe)
let current_ratio = (1 - load_current)/load_current

* Combine the two, so the loading on either side of the break drops out
let ratio_v = ac1.voltage_ratio
let loop_gain = (ratio_v*current_ratio - 1)/(ratio_v + current_ratio + 2)
wrdata vref_loop.txt loop_gain
.endc
