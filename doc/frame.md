# Frame fixed-pattern noise

A frame of 64 columns of sixteen pixels, read by one sequencer in a full-window scan at a slot spacing of 1024 cycles, was run through the column model in Icarus at 10 pA, 1 nA and 100 nA on every pixel. Every pixel carries its own output offset, drawn from a pool of calibrated pixels, and every column its own buffer and column source offsets. The model adds the droop of each stored gate since its slot and the tail of the log node's dip after it, so a pixel's read moves from frame to frame.

A sensor that tiles the column can give every column its own bias block, as the column is delivered, or share one bias block between all columns. A bias block's VREF and 1 nA reference set the level of all sixteen pixels of its column, so with a bias block for each column its mismatch becomes a column offset. Both frames are given.

## Results at tt

Sigma is taken over the pixels of each frame about the frame's mean, then averaged over the frames of two calibration rounds, with the worst frame beside it. Droop and dip are runs of one column without offsets, each with the other term removed from the model.

| Light | Shared bias: frame sigma (mV) | Worst frame (mV) | Own bias: frame sigma (mV) | Worst frame (mV) | Pixels (mV) | Columns, shared bias (mV) | Columns, own bias (mV) | Droop (mV) | Dip tail (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 10 pA | 3.10 | 3.11 | 11.00 | 11.00 | 1.64 | 2.57 | 10.82 | 0.002 | 0.381 |
| 1 nA | 3.08 | 3.08 | 10.98 | 10.98 | 1.63 | 2.57 | 10.82 | 0.002 | 0.000 |
| 100 nA | 3.04 | 3.04 | 10.95 | 10.95 | 1.54 | 2.57 | 10.82 | 0.002 | 0.000 |

As a share of the swing of the frame's mean read from 10 pA to 100 nA, 272.9 mV, the frame sigma with a shared bias block is 1.14%, 1.13%, 1.11% and with a bias block for each column 4.03%, 4.02%, 4.01% at 10 pA, 1 nA and 100 nA.

## Sources of the offsets

The pixel pool holds the 128 pixels of eight mismatch samples of the extracted column (the spread bench, seeds 210001 to 210008), each taken from its column's mean. The buffer offsets are 32 mismatch samples of the buffer alone (buffer_dc, seeds 310001 on), and the bias offsets 32 samples of the bias block alone (bias_dc, seeds 410001 on), each turned into a log node offset as the change of VREF plus the slope times the change of log10 of the 1 nA reference. The column source offsets come from 32 samples of the source_match bench (seeds 510001 on), whose column source current is turned into a follower offset at 33.6 mV per e-fold of current, the weak-inversion slope of the follower. That current also carries the mismatch of the bias block's VBK and VBC, so the source term is an upper bound for a shared bias block. The frame is drawn with a fixed seed, and the model's parameters are those of the model bench at tt.

The pool's pixel sigma is compared once with a spread sample of the extracted column that the pool does not contain (the spread bench's first tt sample, seed 1, as signoff runs it). The eight columns' own means are also compared with the root sum of squares of their parts (a sixteenth of the pixel variance, the buffer, the bias block and the column source). Eight samples give the former to about a quarter.

| Light | Pool of 128 pixels (mV) | Spread sample, 16 pixels (mV) | Buffer (mV) | Bias block (mV) | Column source (mV) | Means of the 8 columns (mV) | Root sum of squares of the parts (mV) |
|---|---|---|---|---|---|---|---|
| 10 pA | 1.64 | 1.41 | 2.39 | 10.30 | 1.43 | 12.81 | 10.67 |
| 1 nA | 1.63 | 1.43 | 2.39 | 10.30 | 1.43 | 13.01 | 10.67 |
| 100 nA | 1.54 | 1.46 | 2.39 | 10.30 | 1.43 | 12.49 | 10.67 |

Made by `make frame` (tools/frame.py) on 2026-12-23, with the extracted core, at tt. This file is generated.
