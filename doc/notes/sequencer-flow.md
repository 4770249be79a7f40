# Sequencer flow: thin removal slack and corner reports

## Removal slack after detailed routing

### Failure

With a hold margin of 0.1 ns, the first runs of `make flow` met hold at the fast corner by only 58 ps. The worst check was removal at the reset pins of the registers, from the second stage of the reset synchronizer through its fan-out buffers. The flow's own figure for that check fell from 0.105 ns after global routing to 0.053 ns in its final report.

### Cause

The flow repairs hold after the clock tree is built, against estimated wires. The routed and extracted wires moved the removal check by a few tens of picoseconds at the fast corner, which used up most of a 0.1 ns margin.

### Fix

HOLD_SLACK_MARGIN is 0.25 ns in flow/config.mk. The fast corner then ended with 0.240 ns of hold slack and 0.472 ns on removal, and with the windowed scan added to the RTL with 0.245 ns and 0.441 ns. The block carries 607 repair buffers, most of them for hold.

## Worst slack of one corner

`report_worst_slack` in this OpenROAD (26Q2) takes no corner, and gives the worst over all corners. flow/sta.tcl therefore writes `report_checks -path_delay max|min -scenes CORNER -format slack_only` for each corner, and flow/report.py takes the worst path group of each table.

## Reset bound

A first constraint bounded rst_n to its synchronizer at 20 ns. The worst setup slack printed was then that bound's (19.97 ns), which hid the data paths. The reset now has the 70 ns that an input has after its 30 ns external delay, and the worst setup slack is a data path again (cal_en to read_ready at the slow corner).

## Unannotated drivers

The timing log reports 39 unannotated drivers after the SPEF is read. Each is an output with no net: the clock tree's dummy loads (clkload*), unused SUM outputs of half adders and the spare output of a tie cell. No timed path goes through them.
