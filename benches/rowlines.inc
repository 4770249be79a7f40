* Row-line drivers for the column benches

* Drive one row's calibration lines from the bench clock's phase table. Each
* line follows the supply ramp, switches with a standard cell's edge and sees
* that cell's output resistance. tcal is the slot's start; a time past the
* run leaves the line idle.
* Until treset the row is in the sequencer's reset state, with CALS and
* CALSB high, so the log node is tied to VREF while the supply comes up.
* tcal2 and tcal3 start a second and a third slot of the same row, each after
* the one before.
* join is the slot cycle where CALSB rises and PD rejoins ML.
* CLAMPB holds the log-node clamp on from power-up to the first slot's join,
* and in each slot until one cycle after the join.
.subckt calibration_lines CALG CALD CALS CALSB CLAMPB params: tcal=1 treset=15u tcal2=2 tcal3=3 join=685
.param tcyc=100n tedge=0.2n rdrv=1.5k tramp=10u
vcalsb calsbd 0 pwl(0 0 {tramp} {vdd} {tcal} {vdd} {tcal+tedge} 0 {tcal+join*tcyc} 0 {tcal+join*tcyc+tedge} {vdd}
+ {tcal2} {vdd} {tcal2+tedge} 0 {tcal2+join*tcyc} 0 {tcal2+join*tcyc+tedge} {vdd}
+ {tcal3} {vdd} {tcal3+tedge} 0 {tcal3+join*tcyc} 0 {tcal3+join*tcyc+tedge} {vdd})
vcalg calgd 0 pwl(0 0 {tcal+1*tcyc} 0 {tcal+1*tcyc+tedge} {vdd} {tcal+483*tcyc} {vdd} {tcal+483*tcyc+tedge} 0
+ {tcal2+1*tcyc} 0 {tcal2+1*tcyc+tedge} {vdd} {tcal2+483*tcyc} {vdd} {tcal2+483*tcyc+tedge} 0
+ {tcal3+1*tcyc} 0 {tcal3+1*tcyc+tedge} {vdd} {tcal3+483*tcyc} {vdd} {tcal3+483*tcyc+tedge} 0)
vcald caldd 0 pwl(0 0 {tcal+2*tcyc} 0 {tcal+2*tcyc+tedge} {vdd} {tcal+484*tcyc} {vdd} {tcal+484*tcyc+tedge} 0
+ {tcal2+2*tcyc} 0 {tcal2+2*tcyc+tedge} {vdd} {tcal2+484*tcyc} {vdd} {tcal2+484*tcyc+tedge} 0
+ {tcal3+2*tcyc} 0 {tcal3+2*tcyc+tedge} {vdd} {tcal3+484*tcyc} {vdd} {tcal3+484*tcyc+tedge} 0)
vcals calsd 0 pwl(0 0 {tramp} {vdd} {treset} {vdd} {treset+tedge} 0
+ {tcal+3*tcyc} 0 {tcal+3*tcyc+tedge} {vdd} {tcal+484*tcyc} {vdd} {tcal+484*tcyc+tedge} 0
+ {tcal2+3*tcyc} 0 {tcal2+3*tcyc+tedge} {vdd} {tcal2+484*tcyc} {vdd} {tcal2+484*tcyc+tedge} 0
+ {tcal3+3*tcyc} 0 {tcal3+3*tcyc+tedge} {vdd} {tcal3+484*tcyc} {vdd} {tcal3+484*tcyc+tedge} 0)
vclampb clampbd 0 pwl(0 0 {tcal+(join+1)*tcyc} 0 {tcal+(join+1)*tcyc+tedge} {vdd}
+ {tcal2} {vdd} {tcal2+tedge} 0 {tcal2+(join+1)*tcyc} 0 {tcal2+(join+1)*tcyc+tedge} {vdd}
+ {tcal3} {vdd} {tcal3+tedge} 0 {tcal3+(join+1)*tcyc} 0 {tcal3+(join+1)*tcyc+tedge} {vdd})
rcalsb calsbd CALSB {rdrv}
rcalg calgd CALG {rdrv}
rcald caldd CALD {rdrv}
rcals calsd CALS {rdrv}
rclampb clampbd CLAMPB {rdrv}
.ends calibration_lines

* Drive a whole row: its calibration lines and one read.
* tread is the read's select edge. SEL has extra corners at the read's sample
* (tsample after select) and 1 ns before its end. They change nothing but put
* a time point on each sample, so the benches need no small maximum step to
* read there exactly.
.subckt rowlines SEL SELB CALG CALD CALS CALSB CLAMPB params: tcal=1 tread=1 tlen=1.6u treset=15u tcal2=2 tcal3=3 join=685 tsample=1.5u
.param tedge=0.2n rdrv=1.5k tramp=10u
xcalibration CALG CALD CALS CALSB CLAMPB calibration_lines tcal={tcal} treset={treset} tcal2={tcal2} tcal3={tcal3} join={join}
vsel seld 0 pwl(0 0 {tread} 0 {tread+tedge} {vdd} {tread+tsample} {vdd} {tread+tlen-1n} {vdd} {tread+tlen} {vdd} {tread+tlen+tedge} 0)
vselb selbd 0 pwl(0 0 {tramp} {vdd} {tread} {vdd} {tread+tedge} 0 {tread+tlen} 0 {tread+tlen+tedge} {vdd})
rsel seld SEL {rdrv}
rselb selbd SELB {rdrv}
.ends rowlines

* Bench photodiode: the photocurrent and a 150 fF kit junction
* The light comes on with the supply ramp, so the start has an operating point.
* The junction is drawn as area alone, because the kit's sidewall term stops
* ngspice's time step when a bright log node passes 0.1 V below VSS.
* The specification's photodiode is a current source with junction capacitance,
* so a copy junction at the mid log level measures the kit junction's own dark
* current (22 pA at 70 C) and the bench returns it to the log node.
.subckt photodiode PD VSS params: current=1n
iphoto PD VSS pwl(0 0 10u {current})
xjunction VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=154 perim=0
xcopy VSS copy sky130_fd_pr__diode_pw2nd_05v5 area=154 perim=0
vcopy copy VSS 0.45
fdark PD VSS vcopy 1
.ends photodiode
