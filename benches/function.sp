* Column function from power-up with the row sequencer
.include $ROOT/benches/rowlines.inc
.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice

* Timing, in sequencer cycles after reset
* The run ends just after the dark row's read at the end of its guard (cycle 57936).
.param tcyc=100n tedge=0.2n rdrv=1.5k tramp=10u treset=15u lead=950n
.param cycles=57990
.param tstop={treset + cycles*tcyc}
.csparam tstop={tstop}
.csparam tmax={tcyc/2+lead}
.csparam tcyc={tcyc}
.csparam reads=26
.csparam window_end=22

* Light level of each row, placed so the 10 pA pixel is calibrated last
.func light(level) {10p*pwr(10, 4*level/15)}
.param level0=4 level1=8 level2=14 level3=3 level4=12 level5=1 level6=9 level7=6 level8=10 level9=15 level10=13 level11=5 level12=11 level13=2 level14=7 level15=0
.csparam level0={level0}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}
.csparam level4={level4}
.csparam level5={level5}
.csparam level6={level6}
.csparam level7={level7}
.csparam level8={level8}
.csparam level9={level9}
.csparam level10={level10}
.csparam level11={level11}
.csparam level12={level12}
.csparam level13={level13}
.csparam level14={level14}
.csparam level15={level15}

* Supply, bias current and sampling load
vdd VDD 0 pwl(0 0 {tramp} {vdd})
ibias VDD IBIAS 5u
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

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

.options reltol=1e-4

* Photodiodes
xphoto0 PD0 0 photodiode current={light(level0)}
xphoto1 PD1 0 photodiode current={light(level1)}
xphoto2 PD2 0 photodiode current={light(level2)}
xphoto3 PD3 0 photodiode current={light(level3)}
xphoto4 PD4 0 photodiode current={light(level4)}
xphoto5 PD5 0 photodiode current={light(level5)}
xphoto6 PD6 0 photodiode current={light(level6)}
xphoto7 PD7 0 photodiode current={light(level7)}
xphoto8 PD8 0 photodiode current={light(level8)}
xphoto9 PD9 0 photodiode current={light(level9)}
xphoto10 PD10 0 photodiode current={light(level10)}
xphoto11 PD11 0 photodiode current={light(level11)}
xphoto12 PD12 0 photodiode current={light(level12)}
xphoto13 PD13 0 photodiode current={light(level13)}
xphoto14 PD14 0 photodiode current={light(level14)}
xphoto15 PD15 0 photodiode current={light(level15)}

* Reset, held low through the supply ramp
* The bench clock runs inside the RTL wrapper, so its edges cost no time points.
* The RTL's clock and reset run 950 ns early (lead) and its outputs are delayed
* by the same lead, so the column sees them when it would without one.
vreset RSTN 0 pwl(0 0 {treset-lead} 0 {treset-lead+tedge} {vdd})
asense [RSTN] [drstn] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2}

* Sequencer RTL, compiled into the run folder by the control block
asequencer [drstn]
+ [dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ dselb15 dselb14 dselb13 dselb12 dselb11 dselb10 dselb9 dselb8 dselb7 dselb6 dselb5 dselb4 dselb3 dselb2 dselb1 dselb0
+ dcalg15 dcalg14 dcalg13 dcalg12 dcalg11 dcalg10 dcalg9 dcalg8 dcalg7 dcalg6 dcalg5 dcalg4 dcalg3 dcalg2 dcalg1 dcalg0
+ dcald15 dcald14 dcald13 dcald12 dcald11 dcald10 dcald9 dcald8 dcald7 dcald6 dcald5 dcald4 dcald3 dcald2 dcald1 dcald0
+ dcals15 dcals14 dcals13 dcals12 dcals11 dcals10 dcals9 dcals8 dcals7 dcals6 dcals5 dcals4 dcals3 dcals2 dcals1 dcals0
+ dcalsb15 dcalsb14 dcalsb13 dcalsb12 dcalsb11 dcalsb10 dcalsb9 dcalsb8 dcalsb7 dcalsb6 dcalsb5 dcalsb4 dcalsb3 dcalsb2 dcalsb1 dcalsb0
+ dclampb15 dclampb14 dclampb13 dclampb12 dclampb11 dclampb10 dclampb9 dclampb8 dclampb7 dclampb6 dclampb5 dclampb4 dclampb3 dclampb2 dclampb1 dclampb0
+ dstrobe dsrow3 dsrow2 dsrow1 dsrow0] sequencer

* Outputs leave half a cycle after the clock edge, plus the lead. d_cosim
* switches an output exactly that delay after the RTL changed it only while the
* analog step is no longer than the delay. A longer step is cut back and the
* output leaves late, so the maximum step is the delay (1.05 us).
.model sequencer d_cosim simulation="ivlng" delay={tcyc/2+lead} sim_args=["sequencer.vvp" "+program+sequencer.mem" "+lead+950"]

* Row-line drivers with a standard cell's edge and output resistance
.subckt rowdriver LOGIC LINE VDD
bdrive drive 0 v=v(LOGIC)*v(VDD)
rdrive drive LINE {rdrv}
.ends rowdriver

.model cell dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}
adrive
+ [dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14 dsel15
+ dselb0 dselb1 dselb2 dselb3 dselb4 dselb5 dselb6 dselb7 dselb8 dselb9 dselb10 dselb11 dselb12 dselb13 dselb14 dselb15
+ dcalg0 dcalg1 dcalg2 dcalg3 dcalg4 dcalg5 dcalg6 dcalg7 dcalg8 dcalg9 dcalg10 dcalg11 dcalg12 dcalg13 dcalg14 dcalg15
+ dcald0 dcald1 dcald2 dcald3 dcald4 dcald5 dcald6 dcald7 dcald8 dcald9 dcald10 dcald11 dcald12 dcald13 dcald14 dcald15
+ dcals0 dcals1 dcals2 dcals3 dcals4 dcals5 dcals6 dcals7 dcals8 dcals9 dcals10 dcals11 dcals12 dcals13 dcals14 dcals15
+ dcalsb0 dcalsb1 dcalsb2 dcalsb3 dcalsb4 dcalsb5 dcalsb6 dcalsb7 dcalsb8 dcalsb9 dcalsb10 dcalsb11 dcalsb12 dcalsb13 dcalsb14 dcalsb15
+ dclampb0 dclampb1 dclampb2 dclampb3 dclampb4 dclampb5 dclampb6 dclampb7 dclampb8 dclampb9 dclampb10 dclampb11 dclampb12 dclampb13 dclampb14 dclampb15]
+ [lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8 lsel9 lsel10 lsel11 lsel12 lsel13 lsel14 lsel15
+ lselb0 lselb1 lselb2 lselb3 lselb4 lselb5 lselb6 lselb7 lselb8 lselb9 lselb10 lselb11 lselb12 lselb13 lselb14 lselb15
+ lcalg0 lcalg1 lcalg2 lcalg3 lcalg4 lcalg5 lcalg6 lcalg7 lcalg8 lcalg9 lcalg10 lcalg11 lcalg12 lcalg13 lcalg14 lcalg15
+ lcald0 lcald1 lcald2 lcald3 lcald4 lcald5 lcald6 lcald7 lcald8 lcald9 lcald10 lcald11 lcald12 lcald13 lcald14 lcald15
+ lcals0 lcals1 lcals2 lcals3 lcals4 lcals5 lcals6 lcals7 lcals8 lcals9 lcals10 lcals11 lcals12 lcals13 lcals14 lcals15
+ lcalsb0 lcalsb1 lcalsb2 lcalsb3 lcalsb4 lcalsb5 lcalsb6 lcalsb7 lcalsb8 lcalsb9 lcalsb10 lcalsb11 lcalsb12 lcalsb13 lcalsb14 lcalsb15
+ lclampb0 lclampb1 lclampb2 lclampb3 lclampb4 lclampb5 lclampb6 lclampb7 lclampb8 lclampb9 lclampb10 lclampb11 lclampb12 lclampb13 lclampb14 lclampb15] cell

xsel0 lsel0 SEL0 VDD rowdriver
xsel1 lsel1 SEL1 VDD rowdriver
xsel2 lsel2 SEL2 VDD rowdriver
xsel3 lsel3 SEL3 VDD rowdriver
xsel4 lsel4 SEL4 VDD rowdriver
xsel5 lsel5 SEL5 VDD rowdriver
xsel6 lsel6 SEL6 VDD rowdriver
xsel7 lsel7 SEL7 VDD rowdriver
xsel8 lsel8 SEL8 VDD rowdriver
xsel9 lsel9 SEL9 VDD rowdriver
xsel10 lsel10 SEL10 VDD rowdriver
xsel11 lsel11 SEL11 VDD rowdriver
xsel12 lsel12 SEL12 VDD rowdriver
xsel13 lsel13 SEL13 VDD rowdriver
xsel14 lsel14 SEL14 VDD rowdriver
xsel15 lsel15 SEL15 VDD rowdriver
xselb0 lselb0 SELB0 VDD rowdriver
xselb1 lselb1 SELB1 VDD rowdriver
xselb2 lselb2 SELB2 VDD rowdriver
xselb3 lselb3 SELB3 VDD rowdriver
xselb4 lselb4 SELB4 VDD rowdriver
xselb5 lselb5 SELB5 VDD rowdriver
xselb6 lselb6 SELB6 VDD rowdriver
xselb7 lselb7 SELB7 VDD rowdriver
xselb8 lselb8 SELB8 VDD rowdriver
xselb9 lselb9 SELB9 VDD rowdriver
xselb10 lselb10 SELB10 VDD rowdriver
xselb11 lselb11 SELB11 VDD rowdriver
xselb12 lselb12 SELB12 VDD rowdriver
xselb13 lselb13 SELB13 VDD rowdriver
xselb14 lselb14 SELB14 VDD rowdriver
xselb15 lselb15 SELB15 VDD rowdriver
xcalg0 lcalg0 CALG0 VDD rowdriver
xcalg1 lcalg1 CALG1 VDD rowdriver
xcalg2 lcalg2 CALG2 VDD rowdriver
xcalg3 lcalg3 CALG3 VDD rowdriver
xcalg4 lcalg4 CALG4 VDD rowdriver
xcalg5 lcalg5 CALG5 VDD rowdriver
xcalg6 lcalg6 CALG6 VDD rowdriver
xcalg7 lcalg7 CALG7 VDD rowdriver
xcalg8 lcalg8 CALG8 VDD rowdriver
xcalg9 lcalg9 CALG9 VDD rowdriver
xcalg10 lcalg10 CALG10 VDD rowdriver
xcalg11 lcalg11 CALG11 VDD rowdriver
xcalg12 lcalg12 CALG12 VDD rowdriver
xcalg13 lcalg13 CALG13 VDD rowdriver
xcalg14 lcalg14 CALG14 VDD rowdriver
xcalg15 lcalg15 CALG15 VDD rowdriver
xcald0 lcald0 CALD0 VDD rowdriver
xcald1 lcald1 CALD1 VDD rowdriver
xcald2 lcald2 CALD2 VDD rowdriver
xcald3 lcald3 CALD3 VDD rowdriver
xcald4 lcald4 CALD4 VDD rowdriver
xcald5 lcald5 CALD5 VDD rowdriver
xcald6 lcald6 CALD6 VDD rowdriver
xcald7 lcald7 CALD7 VDD rowdriver
xcald8 lcald8 CALD8 VDD rowdriver
xcald9 lcald9 CALD9 VDD rowdriver
xcald10 lcald10 CALD10 VDD rowdriver
xcald11 lcald11 CALD11 VDD rowdriver
xcald12 lcald12 CALD12 VDD rowdriver
xcald13 lcald13 CALD13 VDD rowdriver
xcald14 lcald14 CALD14 VDD rowdriver
xcald15 lcald15 CALD15 VDD rowdriver
xcals0 lcals0 CALS0 VDD rowdriver
xcals1 lcals1 CALS1 VDD rowdriver
xcals2 lcals2 CALS2 VDD rowdriver
xcals3 lcals3 CALS3 VDD rowdriver
xcals4 lcals4 CALS4 VDD rowdriver
xcals5 lcals5 CALS5 VDD rowdriver
xcals6 lcals6 CALS6 VDD rowdriver
xcals7 lcals7 CALS7 VDD rowdriver
xcals8 lcals8 CALS8 VDD rowdriver
xcals9 lcals9 CALS9 VDD rowdriver
xcals10 lcals10 CALS10 VDD rowdriver
xcals11 lcals11 CALS11 VDD rowdriver
xcals12 lcals12 CALS12 VDD rowdriver
xcals13 lcals13 CALS13 VDD rowdriver
xcals14 lcals14 CALS14 VDD rowdriver
xcals15 lcals15 CALS15 VDD rowdriver
xcalsb0 lcalsb0 CALSB0 VDD rowdriver
xcalsb1 lcalsb1 CALSB1 VDD rowdriver
xcalsb2 lcalsb2 CALSB2 VDD rowdriver
xcalsb3 lcalsb3 CALSB3 VDD rowdriver
xcalsb4 lcalsb4 CALSB4 VDD rowdriver
xcalsb5 lcalsb5 CALSB5 VDD rowdriver
xcalsb6 lcalsb6 CALSB6 VDD rowdriver
xcalsb7 lcalsb7 CALSB7 VDD rowdriver
xcalsb8 lcalsb8 CALSB8 VDD rowdriver
xcalsb9 lcalsb9 CALSB9 VDD rowdriver
xcalsb10 lcalsb10 CALSB10 VDD rowdriver
xcalsb11 lcalsb11 CALSB11 VDD rowdriver
xcalsb12 lcalsb12 CALSB12 VDD rowdriver
xcalsb13 lcalsb13 CALSB13 VDD rowdriver
xcalsb14 lcalsb14 CALSB14 VDD rowdriver
xcalsb15 lcalsb15 CALSB15 VDD rowdriver
xclampb0 lclampb0 CLAMPB0 VDD rowdriver
xclampb1 lclampb1 CLAMPB1 VDD rowdriver
xclampb2 lclampb2 CLAMPB2 VDD rowdriver
xclampb3 lclampb3 CLAMPB3 VDD rowdriver
xclampb4 lclampb4 CLAMPB4 VDD rowdriver
xclampb5 lclampb5 CLAMPB5 VDD rowdriver
xclampb6 lclampb6 CLAMPB6 VDD rowdriver
xclampb7 lclampb7 CLAMPB7 VDD rowdriver
xclampb8 lclampb8 CLAMPB8 VDD rowdriver
xclampb9 lclampb9 CLAMPB9 VDD rowdriver
xclampb10 lclampb10 CLAMPB10 VDD rowdriver
xclampb11 lclampb11 CLAMPB11 VDD rowdriver
xclampb12 lclampb12 CLAMPB12 VDD rowdriver
xclampb13 lclampb13 CLAMPB13 VDD rowdriver
xclampb14 lclampb14 CLAMPB14 VDD rowdriver
xclampb15 lclampb15 CLAMPB15 VDD rowdriver

* Sample strobe and row for the measurement
astrobe [dstrobe dsrow3 dsrow2 dsrow1 dsrow0] [strobe srow3 srow2 srow1 srow0] cell

.control
set num_threads=1
save v(OUT) v(strobe) v(srow0) v(srow1) v(srow2) v(srow3) i(vdd)

* Build the sequencer and its program in the run folder
* The program holds cal_en low from the first pass until the slot case, so the
* settled reads see no recent slot. During row 9's slot (100 nA) it reads rows
* 15, 14 and 2 (10 pA, 0.74 nA and 54 nA), the brightest row left being 54 nA.
shell iverilog -g2012 -o sequencer.vvp $ROOT/rtl/sequencer.sv $ROOT/rtl/sequencer_cosim.sv
shell cp $ROOT/tests/cases/reads_function.mem sequencer.mem

tran 1u $&tstop 0 $&tmax
rusage time

* Sample OUT at each strobe, with the row that it names
echo "read row time_s out_v current_a phase_ns" > function.dat
let index = 1
while index <= reads
  meas tran tstrobe when v(strobe)=0.5 rise=$&index
  let trow = tstrobe + 50n
  meas tran bit0 find v(srow0) at=$&trow
  meas tran bit1 find v(srow1) at=$&trow
  meas tran bit2 find v(srow2) at=$&trow
  meas tran bit3 find v(srow3) at=$&trow
  meas tran vout find v(OUT) at=$&tstrobe
  let row = (bit0 gt 0.5) + 2*(bit1 gt 0.5) + 4*(bit2 gt 0.5) + 8*(bit3 gt 0.5)
  let current = 10p*10^(4*level$&row/15)
  let phase_ns = 1e9*(tstrobe - tcyc*floor(tstrobe/tcyc))
  echo "$&index $&row $&tstrobe $&vout $&current $&phase_ns" >> function.dat
  let index = index + 1
end

* Average the supply current from the first select to the last read of the slot case
meas tran tfirst when v(strobe)=0.5 rise=1
meas tran tlast when v(strobe)=0.5 rise=$&window_end
let tselect = tfirst - 1.5u
meas tran idd avg i(vdd) from=$&tselect to=$&tlast
let idd_ua = -1e6*idd
let window_us = 1e6*(tlast - tselect)
print idd_ua window_us
.endc
.end
