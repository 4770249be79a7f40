* Stored gate against the first slot's start
.include $ROOT/benches/rowlines.inc
.include $ROOT/cells/core.spice

* Line loads and slot timing
* cline is the load on each of IREF and VREF outside the core, the most that
* the datasheet allows. Row 0 takes the only slot, at tfirst after power-up.
.param tcyc=100n cline=200f tfirst=2000u
.param overload=1u light=100n

* The sequencer's first slot, three edges and STARTUP_CYCLES after reset release
.param treset=15u startup=4000
.csparam tcyc={tcyc}
.csparam sequencer_start={treset+(startup+3)*tcyc}

* Supply and bias current
vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS pwl(0 0 10u 5u)

* Core and bias, with the largest line loads
xbias VDD 0 IBIAS VBK VBC VBN IREF VREF VCL bias
xcore VDD 0 COL IREF VREF VBK VBC VCL
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ CALG0 CALG1 CALG2 CALG3 CALG4 CALG5 CALG6 CALG7 CALG8 CALG9 CALG10 CALG11 CALG12 CALG13 CALG14 CALG15
+ CALD0 CALD1 CALD2 CALD3 CALD4 CALD5 CALD6 CALD7 CALD8 CALD9 CALD10 CALD11 CALD12 CALD13 CALD14 CALD15
+ CALS0 CALS1 CALS2 CALS3 CALS4 CALS5 CALS6 CALS7 CALS8 CALS9 CALS10 CALS11 CALS12 CALS13 CALS14 CALS15
+ CALSB0 CALSB1 CALSB2 CALSB3 CALSB4 CALSB5 CALSB6 CALSB7 CALSB8 CALSB9 CALSB10 CALSB11 CALSB12 CALSB13 CALSB14 CALSB15
+ CLAMPB0 CLAMPB1 CLAMPB2 CLAMPB3 CLAMPB4 CLAMPB5 CLAMPB6 CLAMPB7 CLAMPB8 CLAMPB9 CLAMPB10 CLAMPB11 CLAMPB12 CLAMPB13 CLAMPB14 CLAMPB15
+ core
ciref IREF 0 {cline}
cvref VREF 0 {cline}
ccol COL 0 9f

.options reltol=1e-4

* Load VREF in reset with the brightest rows and one overloaded pixel
xphoto0 PD0 0 photodiode current={light}
xphoto1 PD1 0 photodiode current={light}
xphoto2 PD2 0 photodiode current={light}
xphoto3 PD3 0 photodiode current={light}
xphoto4 PD4 0 photodiode current={light}
xphoto5 PD5 0 photodiode current={light}
xphoto6 PD6 0 photodiode current={light}
xphoto7 PD7 0 photodiode current={light}
xphoto8 PD8 0 photodiode current={light}
xphoto9 PD9 0 photodiode current={light}
xphoto10 PD10 0 photodiode current={light}
xphoto11 PD11 0 photodiode current={light}
xphoto12 PD12 0 photodiode current={light}
xphoto13 PD13 0 photodiode current={light}
xphoto14 PD14 0 photodiode current={light}
xphoto15 PD15 0 photodiode current={overload}

* First slot on row 0, the other rows held as after reset
xrow0 SEL0 SELB0 CALG0 CALD0 CALS0 CALSB0 CLAMPB0 rowlines tcal={tfirst}
xrow1 SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 rowlines
xrow2 SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 rowlines
xrow3 SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 rowlines
xrow4 SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 rowlines
xrow5 SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 rowlines
xrow6 SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 rowlines
xrow7 SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 rowlines
xrow8 SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 rowlines
xrow9 SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 rowlines
xrow10 SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 rowlines
xrow11 SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 rowlines
xrow12 SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 rowlines
xrow13 SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 rowlines
xrow14 SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 rowlines
xrow15 SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 rowlines

* Breakpoint on the gate read, 50 ns after CALG falls
vmark mark 0 pwl(0 0 {tfirst+483.5*tcyc} 0)
rmark mark 0 1meg

.control
set num_threads=1
* The core is simulated from its extraction, which is flat: a net x1/n of the
* schematic is x1_n there.
save v(xcore.xpixel0_g) v(IREF) v(VREF)
echo "tfirst_us g_v iref_v vref_v" > startup.dat

* Start the slot at each time, the last far past any settling
let starts = vector(12)
let starts[0] = 20e-6
let starts[1] = 50e-6
let starts[2] = 100e-6
let starts[3] = 150e-6
let starts[4] = 200e-6
let starts[5] = 250e-6
let starts[6] = 300e-6
let starts[7] = 350e-6
let starts[8] = sequencer_start
let starts[9] = 500e-6
let starts[10] = 700e-6
let starts[11] = 2000e-6
let index = 0
while index < 12
  let start = starts[index]
  alterparam tfirst = $&start
  reset
  let tread = start + 483.5*tcyc
  let tstop = tread + 1u
  tran 1u $&tstop 0 2u
  rusage time
  meas tran gate find v(xcore.xpixel0_g) at=$&tread
  meas tran iref_start find v(IREF) at=$&start
  meas tran vref_start find v(VREF) at=$&start
  let start_us = 1e6*start
  echo "$&start_us $&gate $&iref_start $&vref_start" >> startup.dat
  destroy all
  setplot const
  let index = index + 1
end
.endc
.end
