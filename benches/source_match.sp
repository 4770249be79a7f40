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
save @m.xpixel.xmf.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpixel.xmf.msky130_fd_pr__pfet_01v8_lvt[id]
dc vpd 0.25 0.65 0.01

* Compare the keep-alive current with the column source over the sweep
* The worst difference is the current step that the follower sees at row
* select in this sample. The mean keeps its sign, for the spread over samples.
let i_source = i(ecol)
let i_keep = -i(vpixel)
let error_pct = 100*(i_keep/i_source - 1)
let match_error_pct = maximum(abs(error_pct))
let match_pct = mean(error_pct)
let i_source_ua = mean(i_source)*1e6
let sf_low = minimum(v(xpixel.SF))
let sf_high = maximum(v(xpixel.SF))

* Turn the step into the follower's source-gate step at PD 0.45 V
let gm_follower = @m.xpixel.xmf.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_follower = @m.xpixel.xmf.msky130_fd_pr__pfet_01v8_lvt[id]
let centre = floor(length(gm_follower)/2)
let follower_gm_id = gm_follower[centre]/abs(id_follower[centre])
let select_step_mv = 10*match_error_pct/follower_gm_id
print match_error_pct match_pct select_step_mv follower_gm_id i_source_ua sf_low sf_high

* Report the saturation voltages that the column's headroom is judged against
let vdsat_main_mv = 1000*maximum(abs(@m.xsource.xpm.msky130_fd_pr__pfet_01v8[vdsat]))
let vdsat_cascode_mv = 1000*maximum(abs(@m.xsource.xpc.msky130_fd_pr__pfet_01v8[vdsat]))
print vdsat_main_mv vdsat_cascode_mv
.endc
.end
