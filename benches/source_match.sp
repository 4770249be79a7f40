* Keep-alive source against the column source
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/bias.spice
.include ../build/column_source.spice
.option gmin=1e-15

vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias vdd 0 ibias vbk vbc vbn iref vref bias
iref_load 0 vref 1n
vline line 0 0.85
rline iref line 1

* column source into the swept column
xcol vdd 0 col vbk vbc column_source
vcol col 0 1.0

* keep-alive path of one pixel, same devices, drain follows the column
xmks ks 0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xmk kc vbk ks vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xmkc sf vbc kc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
esf sf 0 col 0 1

.control
set num_threads=1
dc vcol 0.6 1.3 0.01
let isrc = i(vcol)
let imk = i(esf)
let err = abs(imk / isrc - 1) * 100
let match_error_pct = maximum(err)
let i_source_ua = mean(isrc) * 1e6
print match_error_pct i_source_ua
print isrc[0] imk[0] isrc[40] imk[40] isrc[70] imk[70] v(xcol.mid)[0] v(xcol.top)[0]

* headroom at the top of the column range
let vtop = v(vdd)[0] - 0.3
alter vcol dc = $&vtop
op
let hm = v(xcol.top) - v(xcol.mid) - @m.xcol.xpm.msky130_fd_pr__pfet_01v8[vdsat]
let hc = v(xcol.mid) - v(col) - @m.xcol.xpc.msky130_fd_pr__pfet_01v8[vdsat]
let headroom_mv = 1000 * (hm lt hc ? hm : hc)
print hm hc headroom_mv
.endc
.end
