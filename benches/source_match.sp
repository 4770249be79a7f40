* Keep-alive source against the column source
.include $ROOT/benches/rowlines.inc

* Supplies, bias and reference loads
vdd VDD 0 {vdd}
vpixel VDDP 0 {vdd}
ibias VDD IBIAS 5u
xbias VDD 0 IBIAS VBK VBC VBN IREF VREF VCL bias
iref_load 0 VREF 1n
vline line 0 0.85
rline IREF line 1k

* One idle pixel, log node swept, calibration lines in hold
* SP is held open so that the floating stored gate carries no load current.
vpd PD 0 0.45
xpixel VDDP 0 PD COLX IREF VREF VBK VBC 0 VDD 0 0 0 0 VCL VDD pixel
vcolx COLX 0 1.0

* Column source with its output held at the idle follower's level
xsource VDD 0 COL VBK VBC column_source
ecol COL 0 xpixel.SF 0 1

.control
set num_threads=1
save all @m.xsource.xpm.msky130_fd_pr__pfet_01v8[vdsat] @m.xsource.xpc.msky130_fd_pr__pfet_01v8[vdsat]
dc vpd 0.25 0.65 0.01
let i_source = i(ecol)
let i_keep = -i(vpixel)
let error_pct = 100*abs(i_keep/i_source - 1)
let match_error_pct = maximum(error_pct)
let i_source_ua = mean(i_source)*1e6
let sf_low = minimum(v(xpixel.SF))
let sf_high = maximum(v(xpixel.SF))

* Report the saturation voltages that the column's headroom is judged against
let vdsat_main_mv = 1000*maximum(abs(@m.xsource.xpm.msky130_fd_pr__pfet_01v8[vdsat]))
let vdsat_cascode_mv = 1000*maximum(abs(@m.xsource.xpc.msky130_fd_pr__pfet_01v8[vdsat]))
print match_error_pct i_source_ua sf_low sf_high vdsat_main_mv vdsat_cascode_mv
.endc
.end
