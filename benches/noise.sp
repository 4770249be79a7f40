* Column output noise estimate in the read state
.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice

* Light on row 0, its state (cal=1 in the diode phase) and the held gate
.param light=1n cal=1 ghold=0.9

* Constants for the photocurrent's shot noise
.param charge=1.602176634e-19 boltzmann=1.380649e-23
.csparam vdd={vdd}

* Keep the sparse solver, because KLU breaks .noise
.options sparse

* Supply, bias current and sampling load
vdd VDD 0 {vdd}
ibias VDD IBIAS 5u
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

* Whole column
xcolumn VDD 0 IBIAS OUT
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ CALG0 CALG1 CALG2 CALG3 CALG4 CALG5 CALG6 CALG7 CALG8 CALG9 CALG10 CALG11 CALG12 CALG13 CALG14 CALG15
+ CALD0 CALD1 CALD2 CALD3 CALD4 CALD5 CALD6 CALD7 CALD8 CALD9 CALD10 CALD11 CALD12 CALD13 CALD14 CALD15
+ CALS0 CALS1 CALS2 CALS3 CALS4 CALS5 CALS6 CALS7 CALS8 CALS9 CALS10 CALS11 CALS12 CALS13 CALS14 CALS15
+ CALSB0 CALSB1 CALSB2 CALSB3 CALSB4 CALSB5 CALSB6 CALSB7 CALSB8 CALSB9 CALSB10 CALSB11 CALSB12 CALSB13 CALSB14 CALSB15
+ CLAMPB0 CLAMPB1 CLAMPB2 CLAMPB3 CLAMPB4 CLAMPB5 CLAMPB6 CLAMPB7 CLAMPB8 CLAMPB9 CLAMPB10 CLAMPB11 CLAMPB12 CLAMPB13 CLAMPB14 CLAMPB15
+ column

* Bench photodiode with its shot noise
* As in the row benches, a copy junction returns the kit junction's dark
* current to the log node. Here the copy passes a 0.016 Hz low-pass made of
* noiseless parts, so that its own shot noise stays out.
* The current source is noiseless, so a resistor of 2kT/(qI) across a 0 V
* source gives a noise current of 2qI, and a copy of it goes onto the log
* node. Its coefficient of 1/300.15 per kelvin keeps 2qI at every temperature.
.subckt photodiode PD VSS params: current=1n
iphoto PD VSS dc {current} ac 1
xjunction VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=154 perim=0
xcopy VSS copy sky130_fd_pr__diode_pw2nd_05v5 area=154 perim=0
vcopy copy VSS 0.45
fcopy VSS dark vcopy 1
rdark dark VSS 1 noisy=0
cdark dark VSS 10
gdark PD VSS dark VSS 1
rshot shot VSS {2*boltzmann*300.15/(charge*current)} tc1={1/300.15}
vshot shot VSS 0
fshot PD VSS vshot 1
.ends photodiode

* Idle row lines with a standard cell's output resistance
.subckt idlerow SEL SELB CALG CALD CALS CALSB CLAMPB
vsel seld 0 0
vselb selbd 0 {vdd}
vcalg calgd 0 0
vcald caldd 0 0
vcals calsd 0 0
vcalsb calsbd 0 {vdd}
vclampb clampbd 0 {vdd}
rsel seld SEL 1.5k
rselb selbd SELB 1.5k
rcalg calgd CALG 1.5k
rcald caldd CALD 1.5k
rcals calsd CALS 1.5k
rcalsb calsbd CALSB 1.5k
rclampb clampbd CLAMPB 1.5k
.ends idlerow

* Row 0 in its diode phase (cal=1) or selected (cal=0)
vsel0 seld0 0 {(1-cal)*vdd}
vselb0 selbd0 0 {cal*vdd}
vcalg0 calgd0 0 {cal*vdd}
vcald0 caldd0 0 {cal*vdd}
vcals0 calsd0 0 {cal*vdd}
vcalsb0 calsbd0 0 {(1-cal)*vdd}
vclampb0 clampbd0 0 {(1-cal)*vdd}
rsel0 seld0 SEL0 1.5k
rselb0 selbd0 SELB0 1.5k
rcalg0 calgd0 CALG0 1.5k
rcald0 caldd0 CALD0 1.5k
rcals0 calsd0 CALS0 1.5k
rcalsb0 calsbd0 CALSB0 1.5k
rclampb0 clampbd0 CLAMPB0 1.5k
xphoto0 PD0 0 photodiode current={light}

* Rows 1 to 15 idle at 1 nA
xrow1 SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 idlerow
xrow2 SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 idlerow
xrow3 SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 idlerow
xrow4 SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 idlerow
xrow5 SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 idlerow
xrow6 SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 idlerow
xrow7 SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 idlerow
xrow8 SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 idlerow
xrow9 SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 idlerow
xrow10 SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 idlerow
xrow11 SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 idlerow
xrow12 SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 idlerow
xrow13 SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 idlerow
xrow14 SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 idlerow
xrow15 SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 idlerow
xphoto1 PD1 0 photodiode current=1n
xphoto2 PD2 0 photodiode current=1n
xphoto3 PD3 0 photodiode current=1n
xphoto4 PD4 0 photodiode current=1n
xphoto5 PD5 0 photodiode current=1n
xphoto6 PD6 0 photodiode current=1n
xphoto7 PD7 0 photodiode current=1n
xphoto8 PD8 0 photodiode current=1n
xphoto9 PD9 0 photodiode current=1n
xphoto10 PD10 0 photodiode current=1n
xphoto11 PD11 0 photodiode current=1n
xphoto12 PD12 0 photodiode current=1n
xphoto13 PD13 0 photodiode current=1n
xphoto14 PD14 0 photodiode current=1n
xphoto15 PD15 0 photodiode current=1n

* Stored gates held for the operating point
* A stored gate has no DC path in the read state, so each is tied to a bench
* source through 1 GOhm with no noise. Above 0.5 Hz the gate floats on its
* store as in the pixel. Row 0's tie is open while it calibrates.
vhold hold 0 {ghold}
rhold0 hold xcolumn.xcore.xpixel0_g {1e9 + cal*1e21} noisy=0
rhold1 hold xcolumn.xcore.xpixel1_g 1e9 noisy=0
rhold2 hold xcolumn.xcore.xpixel2_g 1e9 noisy=0
rhold3 hold xcolumn.xcore.xpixel3_g 1e9 noisy=0
rhold4 hold xcolumn.xcore.xpixel4_g 1e9 noisy=0
rhold5 hold xcolumn.xcore.xpixel5_g 1e9 noisy=0
rhold6 hold xcolumn.xcore.xpixel6_g 1e9 noisy=0
rhold7 hold xcolumn.xcore.xpixel7_g 1e9 noisy=0
rhold8 hold xcolumn.xcore.xpixel8_g 1e9 noisy=0
rhold9 hold xcolumn.xcore.xpixel9_g 1e9 noisy=0
rhold10 hold xcolumn.xcore.xpixel10_g 1e9 noisy=0
rhold11 hold xcolumn.xcore.xpixel11_g 1e9 noisy=0
rhold12 hold xcolumn.xcore.xpixel12_g 1e9 noisy=0
rhold13 hold xcolumn.xcore.xpixel13_g 1e9 noisy=0
rhold14 hold xcolumn.xcore.xpixel14_g 1e9 noisy=0
rhold15 hold xcolumn.xcore.xpixel15_g 1e9 noisy=0

.control
set num_threads=1

* Calibrate row 0 at DC, as its diode phase does
op
let gcal = v(xcolumn.xcore.xpixel0_g)
let mscal = v(xcolumn.xcore.xpixel0_ms)
let vrefcal = v(xcolumn.vref)
set gcal = "$&gcal"
set mscal = "$&mscal"
set vrefcal = "$&vrefcal"
alterparam cal = 0
alterparam ghold = $gcal
destroy all
setplot const

* Read row 0 at each level
* The whole band (1 Hz to 1 GHz) gives the figure, and the top decade alone
* shows that the spectrum has fallen away below its end.
echo "current_a ms_cal_v vref_cal_v g_cal_v g_read_v pd_v out_v noise_v top_v" > noise.dat
let levels = vector(3)
let levels[0] = 10e-12
let levels[1] = 1e-9
let levels[2] = 100e-9
let index = 0
foreach name 10pa 1na 100na
  let level = levels[index]
  alterparam light = $&level
  reset
  op
  let gread = v(xcolumn.xcore.xpixel0_g)
  let pd = v(PD0)
  let out = v(OUT)
  set gread = "$&gread"
  set pd = "$&pd"
  set out = "$&out"
  noise v(OUT) i.xphoto0.iphoto dec 20 1 1g 1
  print all > contributions_{$name}.txt
  set total = "$&onoise_total"
  noise v(OUT) i.xphoto0.iphoto dec 20 100meg 1g
  set top = "$&onoise_total"
  echo "$&level $mscal $vrefcal $gcal $gread $pd $out $total $top" >> noise.dat
  destroy all
  setplot const
  let index = index + 1
end
rusage time
.endc
.end
