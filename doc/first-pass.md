# First calibration pass

After reset the sequencer waits STARTUP_CYCLES (4000 cycles) before its first slot, so that the 1 nA reference has charged the IREF line. A first pass that still found the line low would store gates below their level, and the next pass would move them. The spread bench therefore calibrates every row twice before its reads, and first_pass_mv is the largest change of any stored gate from the first pass to the second, read 50 ns after each CALG fall, over the 16 rows at 10 pA, 1 nA and 100 nA. Its limit is 0.5 mV, and that of the spread is 1.5% of swing.

## Samples

The table gives every sample of `make first-pass` at ss_cold, run on 2026-12-23 with `signoff sim build/ditcal_sch.toml spread --corner ss_cold --samples 2 --seed N` for seeds 5 to 12. The figures come from the core's schematic. A sample with no figure or over a limit is listed as a miss.

| Seed | Sample | Spread (% of swing) | first_pass_mv (mV) | CPU time (s) | Result |
|---|---|---|---|---|---|
| 5 | 50001 | 0.680 | 0.047 | 79 | met |
| 5 | 50002 | 0.740 | 0.055 | 81 | met |
| 6 | 60001 | 0.744 | 0.044 | 77 | met |
| 6 | 60002 | 0.512 | 0.075 | 77 | met |
| 7 | 70001 | 0.792 | 0.031 | 78 | met |
| 7 | 70002 | 0.837 | 0.067 | 78 | met |
| 8 | 80001 | 0.868 | 0.031 | 79 | met |
| 8 | 80002 | 0.774 | 0.039 | 78 | met |
| 9 | 90001 | 0.727 | 0.090 | 78 | met |
| 9 | 90002 | 0.712 | 0.080 | 78 | met |
| 10 | 100001 | 0.520 | 0.110 | 78 | met |
| 10 | 100002 | 0.699 | 0.042 | 77 | met |
| 11 | 110001 | 0.658 | 0.053 | 80 | met |
| 11 | 110002 | 0.761 | 0.039 | 81 | met |
| 12 | 120001 | 0.673 | 0.067 | 78 | met |
| 12 | 120002 | 0.705 | 0.045 | 79 | met |

Of 16 samples 16 met both limits. Among them the largest spread is 0.868% of swing and the largest first-pass change 0.110 mV.
