* Column with one row overloaded, beside the same column without it
.include $ROOT/benches/rowlines.inc
.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice

* Slot and read timing, as in the conformity bench
.param treset=15u startup=4000
.param tcyc=100n tslot={512*tcyc} tfirst={treset+(startup+3)*tcyc} tlen={16*tcyc} tstep={17*tcyc}
.param tread={tfirst+16*tslot+2048*tcyc+4000u}
.param tstop={tread+16*tstep+1u}
.csparam tread={tread}
.csparam tlen={tlen}
.csparam tstep={tstep}
.csparam tstop={tstop}

* Light on each row, and the overloaded row's light in the second column
* A uniform light above zero puts every row of the second column at that level.
.func light(row) {10p*pwr(10, 4*row/15)}
.param overload=10u uniform=0
.csparam overload={overload}
.csparam uniform={uniform}
.csparam overload_row=8

* Supply, bias currents and sampling loads
vdd VDD 0 pwl(0 0 10u {vdd})
ibias VDD IBIAS pwl(0 0 10u 5u)
ibiasb VDD IBIASB pwl(0 0 10u 5u)
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1
xloadb OUTB 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1
.options reltol=1e-4

* Column at the conformity light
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

* Same column with row 8 overloaded
xoverload VDD 0 IBIASB OUTB
+ BPD0 BPD1 BPD2 BPD3 BPD4 BPD5 BPD6 BPD7 BPD8 BPD9 BPD10 BPD11 BPD12 BPD13 BPD14 BPD15
+ BSEL0 BSEL1 BSEL2 BSEL3 BSEL4 BSEL5 BSEL6 BSEL7 BSEL8 BSEL9 BSEL10 BSEL11 BSEL12 BSEL13 BSEL14 BSEL15
+ BSELB0 BSELB1 BSELB2 BSELB3 BSELB4 BSELB5 BSELB6 BSELB7 BSELB8 BSELB9 BSELB10 BSELB11 BSELB12 BSELB13 BSELB14 BSELB15
+ BCALG0 BCALG1 BCALG2 BCALG3 BCALG4 BCALG5 BCALG6 BCALG7 BCALG8 BCALG9 BCALG10 BCALG11 BCALG12 BCALG13 BCALG14 BCALG15
+ BCALD0 BCALD1 BCALD2 BCALD3 BCALD4 BCALD5 BCALD6 BCALD7 BCALD8 BCALD9 BCALD10 BCALD11 BCALD12 BCALD13 BCALD14 BCALD15
+ BCALS0 BCALS1 BCALS2 BCALS3 BCALS4 BCALS5 BCALS6 BCALS7 BCALS8 BCALS9 BCALS10 BCALS11 BCALS12 BCALS13 BCALS14 BCALS15
+ BCALSB0 BCALSB1 BCALSB2 BCALSB3 BCALSB4 BCALSB5 BCALSB6 BCALSB7 BCALSB8 BCALSB9 BCALSB10 BCALSB11 BCALSB12 BCALSB13 BCALSB14 BCALSB15
+ BCLAMPB0 BCLAMPB1 BCLAMPB2 BCLAMPB3 BCLAMPB4 BCLAMPB5 BCLAMPB6 BCLAMPB7 BCLAMPB8 BCLAMPB9 BCLAMPB10 BCLAMPB11 BCLAMPB12 BCLAMPB13 BCLAMPB14 BCLAMPB15
+ column

* Photodiodes, darkest on row 0, calibrated first
xphoto0 PD0 0 photodiode current={light(0)}
xphoto1 PD1 0 photodiode current={light(1)}
xphoto2 PD2 0 photodiode current={light(2)}
xphoto3 PD3 0 photodiode current={light(3)}
xphoto4 PD4 0 photodiode current={light(4)}
xphoto5 PD5 0 photodiode current={light(5)}
xphoto6 PD6 0 photodiode current={light(6)}
xphoto7 PD7 0 photodiode current={light(7)}
xphoto8 PD8 0 photodiode current={light(8)}
xphoto9 PD9 0 photodiode current={light(9)}
xphoto10 PD10 0 photodiode current={light(10)}
xphoto11 PD11 0 photodiode current={light(11)}
xphoto12 PD12 0 photodiode current={light(12)}
xphoto13 PD13 0 photodiode current={light(13)}
xphoto14 PD14 0 photodiode current={light(14)}
xphoto15 PD15 0 photodiode current={light(15)}

xphotob0 BPD0 0 photodiode current={uniform > 0 ? uniform : light(0)}
xphotob1 BPD1 0 photodiode current={uniform > 0 ? uniform : light(1)}
xphotob2 BPD2 0 photodiode current={uniform > 0 ? uniform : light(2)}
xphotob3 BPD3 0 photodiode current={uniform > 0 ? uniform : light(3)}
xphotob4 BPD4 0 photodiode current={uniform > 0 ? uniform : light(4)}
xphotob5 BPD5 0 photodiode current={uniform > 0 ? uniform : light(5)}
xphotob6 BPD6 0 photodiode current={uniform > 0 ? uniform : light(6)}
xphotob7 BPD7 0 photodiode current={uniform > 0 ? uniform : light(7)}
xphotob8 BPD8 0 photodiode current={uniform > 0 ? uniform : overload}
xphotob9 BPD9 0 photodiode current={uniform > 0 ? uniform : light(9)}
xphotob10 BPD10 0 photodiode current={uniform > 0 ? uniform : light(10)}
xphotob11 BPD11 0 photodiode current={uniform > 0 ? uniform : light(11)}
xphotob12 BPD12 0 photodiode current={uniform > 0 ? uniform : light(12)}
xphotob13 BPD13 0 photodiode current={uniform > 0 ? uniform : light(13)}
xphotob14 BPD14 0 photodiode current={uniform > 0 ? uniform : light(14)}
xphotob15 BPD15 0 photodiode current={uniform > 0 ? uniform : light(15)}

* Row lines of both columns: calibrate every row in turn, then read in order
xrow0 SEL0 SELB0 CALG0 CALD0 CALS0 CALSB0 CLAMPB0 rowlines tcal={tfirst+0*tslot} tread={tread+0*tstep}
xrow1 SEL1 SELB1 CALG1 CALD1 CALS1 CALSB1 CLAMPB1 rowlines tcal={tfirst+1*tslot} tread={tread+1*tstep}
xrow2 SEL2 SELB2 CALG2 CALD2 CALS2 CALSB2 CLAMPB2 rowlines tcal={tfirst+2*tslot} tread={tread+2*tstep}
xrow3 SEL3 SELB3 CALG3 CALD3 CALS3 CALSB3 CLAMPB3 rowlines tcal={tfirst+3*tslot} tread={tread+3*tstep}
xrow4 SEL4 SELB4 CALG4 CALD4 CALS4 CALSB4 CLAMPB4 rowlines tcal={tfirst+4*tslot} tread={tread+4*tstep}
xrow5 SEL5 SELB5 CALG5 CALD5 CALS5 CALSB5 CLAMPB5 rowlines tcal={tfirst+5*tslot} tread={tread+5*tstep}
xrow6 SEL6 SELB6 CALG6 CALD6 CALS6 CALSB6 CLAMPB6 rowlines tcal={tfirst+6*tslot} tread={tread+6*tstep}
xrow7 SEL7 SELB7 CALG7 CALD7 CALS7 CALSB7 CLAMPB7 rowlines tcal={tfirst+7*tslot} tread={tread+7*tstep}
xrow8 SEL8 SELB8 CALG8 CALD8 CALS8 CALSB8 CLAMPB8 rowlines tcal={tfirst+8*tslot} tread={tread+8*tstep}
xrow9 SEL9 SELB9 CALG9 CALD9 CALS9 CALSB9 CLAMPB9 rowlines tcal={tfirst+9*tslot} tread={tread+9*tstep}
xrow10 SEL10 SELB10 CALG10 CALD10 CALS10 CALSB10 CLAMPB10 rowlines tcal={tfirst+10*tslot} tread={tread+10*tstep}
xrow11 SEL11 SELB11 CALG11 CALD11 CALS11 CALSB11 CLAMPB11 rowlines tcal={tfirst+11*tslot} tread={tread+11*tstep}
xrow12 SEL12 SELB12 CALG12 CALD12 CALS12 CALSB12 CLAMPB12 rowlines tcal={tfirst+12*tslot} tread={tread+12*tstep}
xrow13 SEL13 SELB13 CALG13 CALD13 CALS13 CALSB13 CLAMPB13 rowlines tcal={tfirst+13*tslot} tread={tread+13*tstep}
xrow14 SEL14 SELB14 CALG14 CALD14 CALS14 CALSB14 CLAMPB14 rowlines tcal={tfirst+14*tslot} tread={tread+14*tstep}
xrow15 SEL15 SELB15 CALG15 CALD15 CALS15 CALSB15 CLAMPB15 rowlines tcal={tfirst+15*tslot} tread={tread+15*tstep}

xrowb0 BSEL0 BSELB0 BCALG0 BCALD0 BCALS0 BCALSB0 BCLAMPB0 rowlines tcal={tfirst+0*tslot} tread={tread+0*tstep}
xrowb1 BSEL1 BSELB1 BCALG1 BCALD1 BCALS1 BCALSB1 BCLAMPB1 rowlines tcal={tfirst+1*tslot} tread={tread+1*tstep}
xrowb2 BSEL2 BSELB2 BCALG2 BCALD2 BCALS2 BCALSB2 BCLAMPB2 rowlines tcal={tfirst+2*tslot} tread={tread+2*tstep}
xrowb3 BSEL3 BSELB3 BCALG3 BCALD3 BCALS3 BCALSB3 BCLAMPB3 rowlines tcal={tfirst+3*tslot} tread={tread+3*tstep}
xrowb4 BSEL4 BSELB4 BCALG4 BCALD4 BCALS4 BCALSB4 BCLAMPB4 rowlines tcal={tfirst+4*tslot} tread={tread+4*tstep}
xrowb5 BSEL5 BSELB5 BCALG5 BCALD5 BCALS5 BCALSB5 BCLAMPB5 rowlines tcal={tfirst+5*tslot} tread={tread+5*tstep}
xrowb6 BSEL6 BSELB6 BCALG6 BCALD6 BCALS6 BCALSB6 BCLAMPB6 rowlines tcal={tfirst+6*tslot} tread={tread+6*tstep}
xrowb7 BSEL7 BSELB7 BCALG7 BCALD7 BCALS7 BCALSB7 BCLAMPB7 rowlines tcal={tfirst+7*tslot} tread={tread+7*tstep}
xrowb8 BSEL8 BSELB8 BCALG8 BCALD8 BCALS8 BCALSB8 BCLAMPB8 rowlines tcal={tfirst+8*tslot} tread={tread+8*tstep}
xrowb9 BSEL9 BSELB9 BCALG9 BCALD9 BCALS9 BCALSB9 BCLAMPB9 rowlines tcal={tfirst+9*tslot} tread={tread+9*tstep}
xrowb10 BSEL10 BSELB10 BCALG10 BCALD10 BCALS10 BCALSB10 BCLAMPB10 rowlines tcal={tfirst+10*tslot} tread={tread+10*tstep}
xrowb11 BSEL11 BSELB11 BCALG11 BCALD11 BCALS11 BCALSB11 BCLAMPB11 rowlines tcal={tfirst+11*tslot} tread={tread+11*tstep}
xrowb12 BSEL12 BSELB12 BCALG12 BCALD12 BCALS12 BCALSB12 BCLAMPB12 rowlines tcal={tfirst+12*tslot} tread={tread+12*tstep}
xrowb13 BSEL13 BSELB13 BCALG13 BCALD13 BCALS13 BCALSB13 BCLAMPB13 rowlines tcal={tfirst+13*tslot} tread={tread+13*tstep}
xrowb14 BSEL14 BSELB14 BCALG14 BCALD14 BCALS14 BCALSB14 BCLAMPB14 rowlines tcal={tfirst+14*tslot} tread={tread+14*tstep}
xrowb15 BSEL15 BSELB15 BCALG15 BCALD15 BCALS15 BCALSB15 BCLAMPB15 rowlines tcal={tfirst+15*tslot} tread={tread+15*tstep}

.control
set num_threads=1
save v(OUT) v(OUTB) v(PD0) v(PD1) v(PD2) v(PD3) v(PD4) v(PD5) v(PD6) v(PD7) v(PD8) v(PD9) v(PD10) v(PD11) v(PD12) v(PD13) v(PD14) v(PD15) v(BPD0) v(BPD1) v(BPD2) v(BPD3) v(BPD4) v(BPD5) v(BPD6) v(BPD7) v(BPD8) v(BPD9) v(BPD10) v(BPD11) v(BPD12) v(BPD13) v(BPD14) v(BPD15)
tran 1u $&tstop 0 2u
rusage time

* Sample each row of both columns 1.5 us after its select
echo "row current_a overload_current_a out_v overload_out_v" > overload.dat
let row = 0
while row < 16
  let tsample = tread + row*tstep + 1.5u
  meas tran vplain find v(OUT) at=$&tsample
  meas tran vover find v(OUTB) at=$&tsample
  let current = 10p * 10^(4*row/15)
  let current_b = current
  if row = overload_row
    let current_b = overload
  end
  if uniform > 0
    let current_b = uniform
  end
  echo "$&row $&current $&current_b $&vplain $&vover" >> overload.dat
  let row = row + 1
end

* Lowest log node of each column once the supply is up
echo "column row pd_min_v" > overload_pd.dat
meas tran low0_0 min v(PD0) from=10u to=$&tstop
echo "0 0 $&low0_0" >> overload_pd.dat
meas tran low0_1 min v(PD1) from=10u to=$&tstop
echo "0 1 $&low0_1" >> overload_pd.dat
meas tran low0_2 min v(PD2) from=10u to=$&tstop
echo "0 2 $&low0_2" >> overload_pd.dat
meas tran low0_3 min v(PD3) from=10u to=$&tstop
echo "0 3 $&low0_3" >> overload_pd.dat
meas tran low0_4 min v(PD4) from=10u to=$&tstop
echo "0 4 $&low0_4" >> overload_pd.dat
meas tran low0_5 min v(PD5) from=10u to=$&tstop
echo "0 5 $&low0_5" >> overload_pd.dat
meas tran low0_6 min v(PD6) from=10u to=$&tstop
echo "0 6 $&low0_6" >> overload_pd.dat
meas tran low0_7 min v(PD7) from=10u to=$&tstop
echo "0 7 $&low0_7" >> overload_pd.dat
meas tran low0_8 min v(PD8) from=10u to=$&tstop
echo "0 8 $&low0_8" >> overload_pd.dat
meas tran low0_9 min v(PD9) from=10u to=$&tstop
echo "0 9 $&low0_9" >> overload_pd.dat
meas tran low0_10 min v(PD10) from=10u to=$&tstop
echo "0 10 $&low0_10" >> overload_pd.dat
meas tran low0_11 min v(PD11) from=10u to=$&tstop
echo "0 11 $&low0_11" >> overload_pd.dat
meas tran low0_12 min v(PD12) from=10u to=$&tstop
echo "0 12 $&low0_12" >> overload_pd.dat
meas tran low0_13 min v(PD13) from=10u to=$&tstop
echo "0 13 $&low0_13" >> overload_pd.dat
meas tran low0_14 min v(PD14) from=10u to=$&tstop
echo "0 14 $&low0_14" >> overload_pd.dat
meas tran low0_15 min v(PD15) from=10u to=$&tstop
echo "0 15 $&low0_15" >> overload_pd.dat
meas tran low1_0 min v(BPD0) from=10u to=$&tstop
echo "1 0 $&low1_0" >> overload_pd.dat
meas tran low1_1 min v(BPD1) from=10u to=$&tstop
echo "1 1 $&low1_1" >> overload_pd.dat
meas tran low1_2 min v(BPD2) from=10u to=$&tstop
echo "1 2 $&low1_2" >> overload_pd.dat
meas tran low1_3 min v(BPD3) from=10u to=$&tstop
echo "1 3 $&low1_3" >> overload_pd.dat
meas tran low1_4 min v(BPD4) from=10u to=$&tstop
echo "1 4 $&low1_4" >> overload_pd.dat
meas tran low1_5 min v(BPD5) from=10u to=$&tstop
echo "1 5 $&low1_5" >> overload_pd.dat
meas tran low1_6 min v(BPD6) from=10u to=$&tstop
echo "1 6 $&low1_6" >> overload_pd.dat
meas tran low1_7 min v(BPD7) from=10u to=$&tstop
echo "1 7 $&low1_7" >> overload_pd.dat
meas tran low1_8 min v(BPD8) from=10u to=$&tstop
echo "1 8 $&low1_8" >> overload_pd.dat
meas tran low1_9 min v(BPD9) from=10u to=$&tstop
echo "1 9 $&low1_9" >> overload_pd.dat
meas tran low1_10 min v(BPD10) from=10u to=$&tstop
echo "1 10 $&low1_10" >> overload_pd.dat
meas tran low1_11 min v(BPD11) from=10u to=$&tstop
echo "1 11 $&low1_11" >> overload_pd.dat
meas tran low1_12 min v(BPD12) from=10u to=$&tstop
echo "1 12 $&low1_12" >> overload_pd.dat
meas tran low1_13 min v(BPD13) from=10u to=$&tstop
echo "1 13 $&low1_13" >> overload_pd.dat
meas tran low1_14 min v(BPD14) from=10u to=$&tstop
echo "1 14 $&low1_14" >> overload_pd.dat
meas tran low1_15 min v(BPD15) from=10u to=$&tstop
echo "1 15 $&low1_15" >> overload_pd.dat
.endc
.end
