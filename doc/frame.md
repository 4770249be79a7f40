# Frame fixed-pattern noise

A frame of 64 columns of sixteen pixels, read by one sequencer in a full-window scan at a slot spacing of 1024 cycles, was run through the column model in Icarus at 10 pA, 1 nA and 100 nA on every pixel. Every pixel carries its own output offset, drawn from a pool of calibrated pixels, and every column its own buffer and column source offsets. The model adds the droop of each stored gate since its slot and the tail of the log node's dip after it, so a pixel's read moves from frame to frame.

A sensor that tiles the column can give every column its own bias block, as the column is delivered, or share one bias block between all columns. A bias block's VREF and 1 nA reference set the level of all sixteen pixels of its column, so with a bias block for each column its mismatch becomes a column offset. Both frames are given.

## Results at tt

Sigma is taken over the pixels of each frame about the frame's mean, then averaged over the frames of two calibration rounds, with the worst frame beside it. Droop and dip are runs of one column without offsets, each with the other term removed from the model.

| Light | Shared bias: frame sigma (mV) | Worst frame (mV) | Own bias: frame sigma (mV) | Worst frame (mV) | Pixels (mV) | Columns, shared bias (mV) | Columns, own bias (mV) | Droop (mV) | Dip tail (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 10 pA | 2.75 | 2.75 | 6.98 | 6.98 | 1.39 | 2.40 | 6.93 | 0.002 | 0.097 |
| 1 nA | 2.76 | 2.76 | 6.99 | 6.99 | 1.42 | 2.40 | 6.93 | 0.002 | 0.000 |
| 100 nA | 2.74 | 2.74 | 6.98 | 6.98 | 1.37 | 2.40 | 6.93 | 0.002 | 0.000 |

As a share of the swing of the frame's mean read from 10 pA to 100 nA, 273.4 mV, the frame sigma with a shared bias block is 1.01%, 1.01%, 1.00% and with a bias block for each column 2.55%, 2.56%, 2.55% at 10 pA, 1 nA and 100 nA.

## Sources of the offsets

The pixel pool holds the 128 pixels of eight mismatch samples of the extracted column (the spread bench, seeds 210001 to 210008), each taken from its column's mean. The buffer offsets are 32 mismatch samples of the buffer alone (buffer_dc, seeds 310001 on), and the bias offsets 32 samples of the bias block alone (bias_dc, seeds 410001 on), each turned into a log node offset as the change of VREF plus the slope times the change of log10 of the 1 nA reference. The column source offsets come from 32 samples of the source_match bench (seeds 510001 on), whose column source current is turned into a follower offset at 33.6 mV per e-fold of current, the weak-inversion slope of the follower. That current also carries the mismatch of the bias block's VBK and VBC, so the source term is an upper bound for a shared bias block. The frame is drawn with a fixed seed, and the model's parameters are those of the model bench at tt.

The pool's pixel sigma is compared once with a spread sample of the extracted column that the pool does not contain (the spread bench's first tt sample, seed 1, as signoff runs it). The eight columns' own means are also compared with the root sum of squares of their parts (a sixteenth of the pixel variance, the buffer, the bias block and the column source). Eight samples give the former to about a quarter.

| Light | Pool of 128 pixels (mV) | Spread sample, 16 pixels (mV) | Buffer (mV) | Bias block (mV) | Column source (mV) | Means of the 8 columns (mV) | Root sum of squares of the parts (mV) |
|---|---|---|---|---|---|---|---|
| 10 pA | 1.38 | 1.86 | 2.39 | 6.32 | 0.68 | 4.37 | 6.80 |
| 1 nA | 1.41 | 1.89 | 2.39 | 6.32 | 0.68 | 4.42 | 6.80 |
| 100 nA | 1.37 | 1.84 | 2.39 | 6.32 | 0.68 | 4.36 | 6.80 |

Made by `make frame` (tools/frame.py) on 2026-12-24, with the extracted core, at tt. This file is generated.
