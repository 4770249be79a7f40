# First calibration pass

After reset the sequencer waits STARTUP_CYCLES (4000 cycles) before its first slot, so that the 1 nA reference has charged the IREF line. A first pass that still found the line low would store gates below their level, and the next pass would move them. The spread bench therefore calibrates every row twice before its reads, and first_pass_mv is the largest change of any stored gate from the first pass to the second, read 50 ns after each CALG fall, over the 16 rows at 10 pA, 1 nA and 100 nA. Its limit is 0.5 mV, and that of the spread is 1.5% of swing.

## Samples

The table gives every sample of `make first-pass` at ss_cold, run on 2026-12-23 with `signoff sim signoff/ditcal.toml spread --corner ss_cold --samples 2 --seed N` for seeds 5 to 12. The figures come from the extracted core, with the buffer and bias block from their schematics. A sample with no figure or over a limit is listed as a miss.

| Seed | Sample | Spread (% of swing) | first_pass_mv (mV) | CPU time (s) | Result |
|---|---|---|---|---|---|
| 5 | 50001 | 0.472 | 0.211 | 189 | met |
| 5 | 50002 | 0.865 | 0.237 | 196 | met |
| 6 | 60001 | 0.491 | 0.194 | 181 | met |
| 6 | 60002 | 0.780 | 0.172 | 187 | met |
| 7 | 70001 | 0.669 | 0.173 | 185 | met |
| 7 | 70002 | 0.781 | 0.207 | 190 | met |
| 8 | 80001 | 0.609 | 0.155 | 192 | met |
| 8 | 80002 | 0.572 | 0.119 | 190 | met |
| 9 | 90001 | 0.771 | 0.204 | 190 | met |
| 9 | 90002 | 0.750 | 0.131 | 188 | met |
| 10 | 100001 | 0.544 | 0.266 | 221 | met |
| 10 | 100002 | 0.693 | 0.184 | 222 | met |
| 11 | 110001 | 0.517 | 0.220 | 228 | met |
| 11 | 110002 | 0.619 | 0.133 | 217 | met |
| 12 | 120001 | 0.654 | 0.124 | 217 | met |
| 12 | 120002 | 0.730 | 0.171 | 217 | met |

Of 16 samples 16 met both limits. Among them the largest spread is 0.865% of swing and the largest first-pass change 0.266 mV.
