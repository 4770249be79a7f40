# Stored-gate droop at the simulator's default gmin

ngspice adds gmin times the junction voltage to every junction. Every bench of the column therefore sets gmin to 1e-15 S, and the droop bench was run once more at ngspice's default of 1e-12 S to show how much of the droop the simulator itself would add. Both runs are the ff_hot corner at 70 C, with the same deck and a 1 nA log node.

| gmin (S) | droop_mv | G slope in the second half (mV/ms) | Leakage on G (fA) | Capacitance of G (fF) |
|---|---|---|---|---|
| 1e-15 | 1.234 | -0.413 | 72 | 174.2 |
| 1e-12 | 3.126 | -4.765 | 832 | 174.6 |

At 1e-12 S the simulator adds about 0.76 pA on G, ten times the leakage of the kit's junctions, and the droop exceeds the specification's 3 mV limit. Note that droop_mv is smaller than the slope times 1 ms in both runs, because G rises by about 1.6 mV early in the window while the log node recovers from its slot (see the note Droop above its target).

## How to repeat

The second run is a copy of the deck that signoff writes, outside the configuration. Run these commands from the project's root:

```
signoff sim signoff/ditcal.toml droop --corner ff_hot
mkdir -p build/droop_gmin
sed 's/gmin=1e-15/gmin=1e-12/' build/signoff/ditcal.sim.droop/spec/droop/ff_hot_temp_70/run.sp > build/droop_gmin/run.sp
cp build/signoff/ditcal.sim.droop/spec/droop/ff_hot_temp_70/cells.spice build/droop_gmin/
(cd build/droop_gmin && SPICE_USERINIT_DIR=$PWD/../signoff/ditcal.sim.droop/spice ngspice -b run.sp > run.log)
python3 benches/droop.py build/droop_gmin/droop.dat
```

The first command prints the 1e-15 figures, and the last prints the 1e-12 figures.
