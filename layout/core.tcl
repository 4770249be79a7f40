# Ditcal core layout

# Device sizes: total width, length and fingers
array set size {
    ML  {16 0.35 2}
    CG  {10 4 1}
    SG  {0.42 0.5 1}
    SV  {0.55 0.5 1}
    SI  {0.42 1 1}
    SR  {1.5 0.15 1}
    SP  {0.42 0.15 1}
    MF  {30 1.35 4}
    MSP {4 0.35 1}
    MSN {4 0.15 1}
    MKS {1 0.15 1}
    MK  {4 7 1}
    MKC {8 0.5 2}
    MC  {1 0.5 1}
    MCP {0.42 0.35 1}
    MCN {0.42 0.15 1}
}

# Column source devices, drawn as the pixel's keep-alive chain
set size(PS) $size(MKS)
set size(PM) $size(MK)
set size(PC) $size(MKC)

# Tile outline and row-line band
set tile_width 21.5
set tile_height 25.0
set rail_width 1.0
set row_pitch 0.6
set row_width 0.3
set row_lines {CALG CALD CALS CALSB CLAMPB SELB SEL}

# VDD strap on met4 over the right-hand rail
set vdd_strap_width 3.0

# Diffusion length of a source or drain column
set sd 0.29

# Grid and paint
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Contacts and vias centred on a point
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Draw a transistor with its fingers side by side and record its terminals.
# The gate contact sits on the gate side, the source bar (li) and the drain
# bar (met1) on the other side. Even columns are sources, odd are drains.
proc mos {name type x y device {gate low} {bars 1} {gate_x ""}} {
    global sd dev
    lassign $device total l nf
    set w [expr {double($total) / $nf}]
    switch $type {
        n    {set diff ndiff; set fet nfet;    set cont ndiffc}
        p    {set diff pdiff; set fet pfet;    set cont pdiffc}
        plvt {set diff pdiff; set fet pfetlvt; set cont pdiffc}
    }
    set len [expr {$nf * $l + ($nf + 1) * $sd}]
    if {$gate eq "low"} {
        set base $y; set sign 1
    } else {
        set base [expr {$y + $w}]; set sign -1
    }
    set dev($name,sign) $sign
    set dev($name,base) $base
    set dev($name,x0) $x
    set dev($name,x1) [expr {$x + $len}]
    set dev($name,y0) $y
    set dev($name,y1) [expr {$y + $w}]
    set dev($name,w) $w

    # Diffusion and gates
    lrect $name $diff $x 0 [expr {$x + $len}] $w
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + $sd + $i * ($l + $sd)}]
        lrect $name poly $gx -0.6 [expr {$gx + $l}] [expr {$w + 0.13}]
        lrect $name $fet $gx 0 [expr {$gx + $l}] $w
    }

    # Gate bar and its contact
    set first [expr {$x + $sd}]
    set last [expr {$x + $sd + ($nf - 1) * ($l + $sd) + $l}]
    if {$gate_x eq ""} {set gate_x [expr {($first + $last) / 2.0}]}
    set left [expr {min($first, $gate_x - 0.175)}]
    set right [expr {max($last, $gate_x + 0.175)}]
    lrect $name poly $left -0.6 $right -0.27
    lrect $name polycont [expr {$gate_x - 0.085}] -0.52 [expr {$gate_x + 0.085}] -0.35
    lrect $name li [expr {$gate_x - 0.175}] -0.52 [expr {$gate_x + 0.175}] -0.35
    set dev($name,gx) $gate_x
    set dev($name,gy) [ly $name -0.435]

    # Source and drain columns
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $i * ($l + $sd) + 0.06}]
        set dev($name,c$i) [expr {$cx + 0.085}]
        lrect $name $cont $cx 0.06 [expr {$cx + 0.17}] [expr {$w - 0.06}]
        set top [expr {$w + 0.02}]
        if {$bars && $i % 2 == 0} {set top [expr {$w + 0.36}]}
        lrect $name li $cx -0.02 [expr {$cx + 0.17}] $top
        lrect $name viali $cx 0.06 [expr {$cx + 0.17}] [expr {$w - 0.06}]
        set top $w
        if {$bars && $i % 2 == 1} {set top [expr {$w + 0.75}]}
        lrect $name m1 [expr {$cx - 0.03}] 0 [expr {$cx + 0.2}] $top
    }
    set dev($name,ncol) [expr {$nf + 1}]

    # Source bar on li, drain bar on met1
    if {$bars} {
        lrect $name li [expr {$x + 0.06}] [expr {$w + 0.19}] [expr {$x + $len - 0.06}] [expr {$w + 0.36}]
        set d0 [expr {$x + $l + $sd + 0.03}]
        set d1 [expr {$x + ($nf - ($nf % 2 == 0)) * ($l + $sd) + 0.26}]
        lrect $name m1 $d0 [expr {$w + 0.45}] $d1 [expr {$w + 0.75}]
    }
    set dev($name,sbar) [ly $name [expr {$w + 0.275}]]
    set dev($name,dbar) [ly $name [expr {$w + 0.6}]]
}

# Map a device's local height (0 at the gate-side edge) to the cell
proc ly {name v} {
    global dev
    return [expr {$dev($name,base) + $dev($name,sign) * $v}]
}

proc lrect {name layer x1 v1 x2 v2} {
    rect $layer $x1 [ly $name $v1] $x2 [ly $name $v2]
}

# Tap strip with its contacts and li, and met1 along it unless left off
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    rect $cont [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}]
    if {$metal} {
        rect viali [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        rect m1 [expr {$cx - 0.115}] [expr {$y1 + 0.06}] [expr {$cx + 0.115}] [expr {$y2 - 0.06}]
    }
}

# Join every terminal of a dummy device to one rail
proc tie {name rail_x} {
    global dev
    set c0 $dev($name,c0)
    mcon $c0 $dev($name,sbar)
    set edge [expr {$dev($name,sign) > 0 ? $dev($name,y1) : $dev($name,y0)}]
    vwire m1 $c0 $edge $dev($name,dbar) 0.23
    hwire m1 [expr {$c0 - 0.115}] $dev($name,c1) $dev($name,dbar) 0.3
    via1 $c0 $dev($name,dbar)
    hwire m2 $rail_x $c0 $dev($name,dbar) 0.26
    via1 $rail_x $dev($name,dbar)
    mcon $dev($name,gx) $dev($name,gy)
    via1 $dev($name,gx) $dev($name,gy)
    hwire m2 $rail_x $dev($name,gx) $dev($name,gy) 0.26
    via1 $rail_x $dev($name,gy)
}

# Supply rails, substrate taps and the shared straps
proc frame {height} {
    global tile_width rail_width strap vdd_strap_width
    rect m1 0 0 $rail_width $height
    rect m1 [expr {$tile_width - $rail_width}] 0 $tile_width $height
    tap p 0.2 0.3 0.8 [expr {$height - 0.3}]
    foreach name {COL SHIELD IREF VREF VBK VBC VCL} {
        vwire m3 $strap($name) 0 $height 0.4
    }
    rect m4 [expr {$tile_width - $vdd_strap_width}] 0 $tile_width $height
}

# Join the VDD rail to its met4 strap, four cuts on each via
proc rail_stack {y} {
    global tile_width rail_width
    set x [expr {$tile_width - $rail_width / 2.0}]
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.42}] [expr {$y - 0.42}] [expr {$x + 0.42}] [expr {$y + 0.42}]
    }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    }
}

# Collector well at VDD: a strip from the cell's lower edge up beside ML, a
# step under the switch row, a strip between SR and the log-node devices up
# into the upper well, and the strip again from the upper well to the top edge,
# where the next cell's strip begins.
proc collector {well_top height} {
    global collector
    rect nwell $collector(x0) 0 $collector(x1) $collector(step_top)
    rect nwell $collector(x0) $collector(step_bottom) $collector(upper_x1) $collector(step_top)
    rect nwell $collector(upper_x0) $collector(step_bottom) $collector(upper_x1) $collector(upper_top)
    rect nwell $collector(x0) $well_top $collector(x1) $height
}

# Keep-alive main device and cascode. The column source draws the same
# pair at the same place, so MK and MKC match PM and PC.
proc keepalive {main cascode x y} {
    global dev size
    mos $main p $x $y $size($main) high 1
    mos $cascode p [expr {$dev($main,x1) + 0.3}] $y $size($cascode) high 1

    # Main drain to cascode source on met1
    hwire m1 [expr {$dev($main,c1) - 0.115}] [expr {$dev($cascode,c1) + 0.115}] $dev($main,dbar) 0.3

    # Gates to the bias straps
    foreach name [list $main $cascode] {
        mcon $dev($name,gx) $dev($name,gy)
        stack $dev($name,gx) $dev($name,gy)
    }

    # Cascode output from the source bar to met2
    set out_x [expr {$dev($cascode,x1) + 0.33}]
    hwire li [expr {$dev($cascode,x1) - 0.06}] [expr {$out_x + 0.085}] $dev($cascode,sbar) 0.17
    mcon $out_x $dev($cascode,sbar)
    set dev($cascode,out_x) $out_x

    # Main source bar out to the left for the supply switch
    set in_x [expr {$x - 0.3}]
    hwire li [expr {$in_x - 0.085}] [expr {$x + 0.06}] $dev($main,sbar) 0.17
    mcon $in_x $dev($main,sbar)
    set dev($main,in_x) $in_x
}

# ---------------------------------------------------------------------------
# Pixel tile, placed from the device sizes

load pixel -silent

# Lower half: stored gate and log load, gates facing down
set y_low 1.5
set cg_x 1.5
mos CG n $cg_x $y_low $size(CG) low 1
mos ML n [expr {$dev(CG,x1) + 0.9}] $y_low $size(ML) low 1

# Switch row above them, gates facing the row lines. SG's G column sits
# over the gap between CG and ML, where the G riser comes up.
set mf_top [expr {$y_low + double([lindex $size(MF) 0]) / [lindex $size(MF) 2]}]
set y_switch [expr {max(max($dev(ML,y1), $dev(CG,y1)), $mf_top + 0.5) + 1.0}]
set riser_x [expr {($dev(CG,x1) + $dev(ML,x0)) / 2.0}]
mos SG n [expr {$riser_x - 0.145}] $y_switch $size(SG) high 0
mos SI n [expr {$dev(SG,x1) + 0.3}] $y_switch $size(SI) high 0
mos SR n [expr {$dev(SI,x1) + 0.3}] $y_switch $size(SR) high 0

# Collector outline. The step clears the follower's well by the well spacing,
# because that well sits at SF.
set collector(x0) [expr {$dev(ML,x1) + 0.34}]
set collector(x1) [expr {$collector(x0) + 0.84}]
set collector(step_bottom) [expr {max($mf_top + 0.18 + 1.27, $dev(ML,y1) + 0.34)}]
set collector(step_top) [expr {$collector(step_bottom) + 0.84}]
set collector(upper_x0) [expr {$dev(SR,x1) + 0.34}]

# Collector tap, and the clamp driver's p side in the same well
set collector_tap_x [expr {$collector(upper_x0) + 0.18}]
set mcp_x [expr {$collector_tap_x + 0.41 + 0.27}]
mos MCP plvt $mcp_x $y_switch $size(MCP) high 0 [expr {$mcp_x + 0.145}]
set collector(upper_x1) [expr {$dev(MCP,x1) + 0.18}]

# Log-node devices on the far side of the collector
mos SP n [expr {$collector(upper_x1) + 0.34}] $y_switch $size(SP) high 0
mos MC n [expr {$dev(SP,x1) + 0.3}] $y_switch $size(MC) high 0

# Follower in its own well, its gate under the log-node switch. It sits
# against the VDD rail, with its SF riser 0.87 um from the rail's centre to
# clear the rail stack.
set mf_length [expr {[lindex $size(MF) 2] * [lindex $size(MF) 1] + ([lindex $size(MF) 2] + 1) * $sd}]
set mf_x [expr {$tile_width - $rail_width / 2.0 - 0.87 - 0.6 - $mf_length}]
set mf_x_least [expr {max($dev(ML,x1) + 0.34 + 0.18, $dev(SR,c1) + 0.6, $collector(x1) + 1.27 + 0.18)}]
mos MF plvt $mf_x $y_low $size(MF) high 1 $dev(SP,c1)
set sf_tap_x [expr {$dev(MF,x1) + 0.3}]
tap n $sf_tap_x $dev(MF,y0) [expr {$sf_tap_x + 0.6}] $dev(MF,y1)
set sf_x [expr {$sf_tap_x + 0.3}]
rect nwell [expr {$mf_x - 0.18}] [expr {$dev(MF,y0) - 0.18}] [expr {$sf_tap_x + 0.78}] [expr {$dev(MF,y1) + 0.18}]

# Clamp pull-down, its VSS side over a drain column of the follower
set mcn_offset [expr {[lindex $size(MCN) 1] + $sd + 0.145}]
set mcn_x ""
for {set i 1} {$i < $dev(MF,ncol)} {incr i 2} {
    if {$dev(MF,c$i) - $mcn_offset >= $dev(MC,x1) + 0.3} {
        set mcn_x [expr {$dev(MF,c$i) - $mcn_offset}]
        set mcn_vss_x $dev(MF,c$i)
        break
    }
}
if {$mcn_x eq ""} {
    error "no follower drain column right of MC for the clamp pull-down"
}
mos MCN n $mcn_x $y_switch $size(MCN) high 0 $mcn_vss_x

# Substrate tap of the log-node devices, which the collector and the wells
# around them cut off from the tap at the VSS rail
set pocket_tap_x [expr {$dev(MCN,x1) + 0.27}]
tap p $pocket_tap_x $y_switch [expr {$pocket_tap_x + 0.41}] [expr {$y_switch + 0.6}] 0

# Upper half: select gate, supply switches and keep-alive pair
set band_y [expr {max($dev(SR,gy), $dev(SP,gy), $dev(SI,gy), $dev(SG,gy), $dev(MC,gy),
    $dev(MCP,gy), $dev(MCN,gy)) + 0.55}]
set index 0
foreach line $row_lines {
    set row_y($line) [expr {$band_y + 0.15 + $index * $row_pitch}]
    incr index
}
set y_high [expr {$row_y(SEL) + 1.1}]
mos MSN n 1.5 $y_high $size(MSN) low 0
set well_x [expr {$dev(MSN,x1) + 0.5}]
mos MSP plvt [expr {$well_x + 0.2}] $y_high $size(MSP) low 0
mos MKS p [expr {$dev(MSP,x1) + 0.7}] $y_high $size(MKS) low 0
set sv_x [expr {$dev(SI,c0) - 0.145 - $sd - [lindex $size(SV) 1]}]
mos SV p $sv_x $y_high $size(SV) low 0
keepalive MK MKC [expr {$dev(SV,x1) + 1.3}] [expr {$y_high + 0.2}]
set well_top [expr {$dev(MK,y1) + 0.3}]
set collector(upper_top) $y_high

# Straps at the terminals that they feed. VCL runs midway between VREF and VBK.
set strap(COL) [expr {($dev(MSN,c1) + $dev(MSP,c0)) / 2.0}]
set strap(IREF) $dev(SI,c1)
set strap(VREF) [expr {$dev(SR,c0) + 0.55}]
set strap(VBK) $dev(MK,gx)
set strap(VBC) $dev(MKC,gx)
set strap(VCL) [expr {($strap(VREF) + $strap(VBK)) / 2.0}]

# VSS shield strap midway between COL and IREF. COL moves by several hundred
# mV at every select and idle cycle, and IREF is joined to G through the whole
# slot, so the two met3 straps must not see each other.
set strap(SHIELD) [expr {($strap(COL) + $strap(IREF)) / 2.0}]

# Stop if the devices no longer fit the outline, and say by how much
set rail_x [expr {$tile_width - $rail_width / 2.0}]
set fits {}
lappend fits "upper well to the next follower well" \
    [expr {$tile_height + $dev(MF,y0) - 0.18 - $well_top - 1.27}]
lappend fits "follower well to the collector" [expr {$mf_x - $mf_x_least}]
lappend fits "SR to ML" [expr {$dev(SR,c1) - $dev(ML,x1) - 0.3}]
lappend fits "collector step to the switch row" [expr {$y_switch - 0.34 - $collector(step_top)}]
lappend fits "substrate tap to the SF riser" [expr {$sf_x - 0.115 - 0.14 - $pocket_tap_x - 0.41}]
lappend fits "keep-alive cascode output to the SF riser" [expr {$sf_x - 0.37 - $dev(MKC,out_x)}]
lappend fits "keep-alive pair to the VDD rail tap" [expr {$rail_x - 0.3 - 0.27 - $dev(MKC,x1)}]
set names [lsort -real [list $strap(COL) $strap(SHIELD) $strap(IREF) $strap(VREF) $strap(VCL) $strap(VBK) $strap(VBC)]]
for {set i 1} {$i < [llength $names]} {incr i} {
    lappend fits "met3 strap spacing" [expr {[lindex $names $i] - [lindex $names [expr {$i - 1}]] - 0.7}]
}
set short {}
foreach {what margin} $fits {
    if {$margin < -1e-6} {
        lappend short "$what short by [format %.3f [expr {-$margin}]] um"
    }
}
if {[llength $short]} {
    error "pixel devices do not fit a $tile_width x $tile_height um tile: [join $short {; }]"
}
frame $tile_height

# ---------------------------------------------------------------------------
# Wiring of the lower half

# Stored gate: source and drain to VSS
mcon $dev(CG,c0) $dev(CG,sbar)
vwire m1 $dev(CG,c0) $dev(CG,y1) $dev(CG,dbar) 0.23
hwire m1 0.5 $dev(CG,c1) $dev(CG,dbar) 0.3

# G: both gates and the diode switch
mcon $dev(CG,gx) $dev(CG,gy)
mcon $dev(ML,gx) $dev(ML,gy)
hwire m1 $dev(CG,gx) $dev(ML,gx) $dev(CG,gy) 0.29
vwire m1 $dev(SG,c0) $dev(CG,gy) $y_switch 0.23

# D: log load, diode switch, reference switch and supply switch
hwire m1 [expr {$dev(SG,c1) - 0.115}] [expr {max($dev(ML,c1), $dev(SI,c0))}] $dev(ML,dbar) 0.3
vwire m1 $dev(SG,c1) $dev(ML,dbar) $y_switch 0.23
vwire m1 $dev(SI,c0) $dev(ML,dbar) $y_high 0.23

# MS: log load source to both source switches, under the clamp driver
hwire li [expr {$dev(ML,x1) - 0.06}] [expr {$dev(SR,c1) + 0.085}] $dev(ML,sbar) 0.17
mcon $dev(SR,c1) $dev(ML,sbar)
vwire m1 $dev(SR,c1) $dev(ML,sbar) $y_switch 0.23
set ms_y [expr {$y_switch - 0.3}]
hwire m1 [expr {$dev(SR,c1) - 0.115}] [expr {$dev(SP,c0) + 0.115}] $ms_y 0.23
vwire m1 $dev(SP,c0) $ms_y $y_switch 0.23

# PD: log-node switch to the follower gate, out to the tile edge on met2
mcon $dev(MF,gx) $dev(MF,gy)
vwire m1 $dev(SP,c1) $dev(MF,gy) $y_switch 0.23
via1 $dev(MF,gx) $dev(MF,gy)
set pd_y $dev(MF,gy)
hwire m2 $dev(MF,gx) $tile_width $pd_y 0.26

# PD: clamp source beside the log-node switch
hwire m1 [expr {$dev(SP,c1) - 0.115}] [expr {$dev(MC,c0) + 0.115}] [expr {$y_switch + 0.115}] 0.23

# CN: clamp driver drains to the clamp gate on li, above the log-node devices
set cn_y $dev(MC,gy)
foreach {name column} {MCP c1 MCN c0} {
    rect li [expr {$dev($name,$column) - 0.085}] $y_switch [expr {$dev($name,$column) + 0.085}] [expr {$cn_y + 0.085}]
}
hwire li [expr {$dev(MCP,c1) - 0.085}] [expr {$dev(MCN,c0) + 0.085}] $cn_y 0.17

# VSS: clamp pull-down source and substrate tap down to the follower's drain column
vwire m1 $mcn_vss_x [expr {$dev(MF,y1) - 0.1}] [expr {$y_switch + 0.1}] 0.23
hwire li $mcn_vss_x [expr {$pocket_tap_x + 0.205}] [expr {$y_switch + $dev(MCN,w) / 2.0}] 0.17

# VDD: collector tap and clamp drain to the rail on met2, under the row lines
set vdd_low_y [expr {$band_y - 0.6}]
set collector_tap_cx [expr {$collector_tap_x + 0.205}]
tap n $collector_tap_x [expr {$collector(step_bottom) + 0.25}] [expr {$collector_tap_x + 0.41}] \
    [expr {$vdd_low_y + 0.3}] 0
mcon $collector_tap_cx $vdd_low_y
via1 $collector_tap_cx $vdd_low_y
vwire m1 $dev(MC,c1) $y_switch [expr {$vdd_low_y + 0.16}] 0.23
via1 $dev(MC,c1) $vdd_low_y
hwire m2 $collector_tap_cx $rail_x $vdd_low_y 0.26
rail_stack $vdd_low_y

# IREF, VREF and VCL to their straps
stack $strap(IREF) [expr {$y_switch + $dev(SI,w) / 2.0}]
set vref_y [expr {$y_switch + $dev(SR,w) / 2.0}]
via1 $dev(SR,c0) $vref_y
hwire m2 $dev(SR,c0) $strap(VREF) $vref_y 0.26
via2 $strap(VREF) $vref_y
set vcl_y [expr {$y_switch + $dev(MCP,w) / 2.0}]
via1 $dev(MCP,c0) $vcl_y
hwire m2 $strap(VCL) $dev(MCP,c0) $vcl_y 0.26
via2 $strap(VCL) $vcl_y

# Follower drain to VSS on met2 below the gate line
set vss_y 0.45
vwire m1 $dev(MF,c1) $vss_y $dev(MF,dbar) 0.23
via1 $dev(MF,c1) $vss_y
hwire m2 0.5 $dev(MF,c1) $vss_y 0.26
via1 0.5 $vss_y

# Cover G with a VSS plate on met2. COL swings a quarter volt between reads
# and IREF rises to the diode level in every slot, so G must see neither
# strap. The plate stops short of the IREF contact by the wide-metal spacing
# and keeps off the VREF strap and PD.
set shield_top [expr {$y_switch - 0.3}]
set shield_right [expr {$strap(VREF) - 0.55}]
rect m2 0.34 [expr {$vss_y - 0.13}] $shield_right $shield_top

# Tie the COL shield strap to the plate
foreach y [list [expr {$vss_y + 0.5}] [expr {$shield_top - 0.5}]] {
    via2 $strap(SHIELD) $y
}

# SF: follower source bar to the well tap and up the riser
hwire li [expr {$dev(MF,x1) - 0.06}] $sf_x $dev(MF,sbar) 0.17
rect li [expr {$sf_x - 0.085}] [expr {$dev(MF,sbar) - 0.085}] [expr {$sf_x + 0.085}] [expr {$dev(MF,y0) + 0.1}]

# ---------------------------------------------------------------------------
# Row lines and their gate risers

foreach line $row_lines {
    hwire m2 0 $tile_width $row_y($line) $row_width
}
foreach {name line} {SG CALG SI CALD SR CALS SP CALSB MCP CLAMPB MCN CLAMPB
        MSN SEL MSP SELB MKS SEL SV CALD} {
    mcon $dev($name,gx) $dev($name,gy)
    vwire m1 $dev($name,gx) $dev($name,gy) $row_y($line) 0.23
    via1 $dev($name,gx) $row_y($line)
}

# ---------------------------------------------------------------------------
# Wiring of the upper half

# COL: both select devices to the strap
set col_y [expr {$y_high + 0.16}]
via1 $dev(MSN,c1) $col_y
via1 $dev(MSP,c0) $col_y
hwire m2 $dev(MSN,c1) $dev(MSP,c0) $col_y 0.26
via2 $strap(COL) $col_y

# KS: supply switch to the keep-alive source bar
via1 $dev(MKS,c1) $col_y
via1 $dev(MK,in_x) $col_y
vwire m1 $dev(MK,in_x) $dev(MK,sbar) $col_y 0.23
hwire m2 $dev(MKS,c1) $dev(MK,in_x) $col_y 0.26

# VDD: supply switches to the rail, with a well tap beside the keep-alive pair
set vdd_y [expr {$y_high + 0.75}]
foreach name {MKS SV} {
    vwire m1 $dev($name,c0) $y_high [expr {$vdd_y + 0.16}] 0.23
    via1 $dev($name,c0) $vdd_y
}
set vdd_tap_x [expr {$dev(MK,x0) - 1.0}]
tap n [expr {$vdd_tap_x - 0.225}] [expr {$vdd_y + 0.45}] [expr {$vdd_tap_x + 0.225}] $dev(MK,y1)
vwire m1 $vdd_tap_x [expr {$vdd_y - 0.16}] [expr {$vdd_y + 0.6}] 0.23
via1 $vdd_tap_x $vdd_y
hwire m2 $dev(MKS,c0) $rail_x $vdd_y 0.26
rail_stack $vdd_y
tap n [expr {$rail_x - 0.3}] [expr {$y_high - 0.1}] [expr {$rail_x + 0.3}] $dev(MK,y1)

# SF: select devices, cascode output and the riser from the follower
set sf_y [expr {$vdd_y + 0.65}]
foreach column [list $dev(MSN,c0) $dev(MSP,c1)] {
    vwire m1 $column $y_high [expr {$sf_y + 0.16}] 0.23
    via1 $column $sf_y
}
vwire m1 $dev(MKC,out_x) $dev(MKC,sbar) [expr {$sf_y + 0.16}] 0.23
via1 $dev(MKC,out_x) $sf_y
vwire m1 $sf_x $dev(MF,y0) [expr {$sf_y + 0.16}] 0.23
via1 $sf_x $sf_y
hwire m1 $dev(MKC,out_x) $sf_x $sf_y 0.32
hwire m2 $dev(MSN,c0) $sf_x $sf_y 0.26

# VDD wells: the upper well and the collector
rect nwell $well_x [expr {$y_high - 0.3}] $tile_width $well_top
collector $well_top $tile_height

property FIXED_BBOX "0 0 [expr {round($tile_width * 100)}] [expr {round($tile_height * 100)}]"
save pixel

# ---------------------------------------------------------------------------
# Dummy tile: the pixel's outline, wells and edge devices, every terminal on
# its own rail, and the straps passing through

set pixel_mk_x $dev(MK,x0)
set pixel_mks_x $dev(MKS,x0)
set pixel_y_high $y_high
set pixel_well_x $well_x
set pixel_well_top $well_top
set pixel_vdd_y $vdd_y
set vss_x [expr {$rail_width / 2.0}]
set vdd_x $rail_x

load core_dummy -silent
frame $tile_height
mos DCG n $cg_x $y_low $size(CG) low 1
mos DML n [expr {$dev(DCG,x1) + 0.9}] $y_low $size(ML) low 1
tie DCG $vss_x
tie DML $vss_x
mos DMK p $pixel_mk_x [expr {$pixel_y_high + 0.2}] $size(MK) high 1
mos DMKC p [expr {$dev(DMK,x1) + 0.3}] [expr {$pixel_y_high + 0.2}] $size(MKC) high 1
tie DMK $vdd_x
tie DMKC $vdd_x
tap n [expr {$vdd_x - 0.3}] [expr {$pixel_y_high - 0.1}] [expr {$vdd_x + 0.3}] $dev(DMK,y1)
rail_stack $pixel_vdd_y
rect nwell $pixel_well_x [expr {$pixel_y_high - 0.3}] $tile_width $pixel_well_top
collector $pixel_well_top $tile_height
property FIXED_BBOX "0 0 [expr {round($tile_width * 100)}] [expr {round($tile_height * 100)}]"
save core_dummy

# ---------------------------------------------------------------------------
# Column source: supply switch, main device and cascode into COL

set source_height 7.0
set y_source 1.4

load column_source -silent
frame $source_height
mos PS p $pixel_mks_x $y_source $size(PS) low 0
keepalive PM PC $pixel_mk_x [expr {$y_source + 0.2}]

# Switch gate to VSS, held on
mcon $dev(PS,gx) $dev(PS,gy)
hwire m1 $vss_x $dev(PS,gx) $dev(PS,gy) 0.29

# TOP: switch drain to the main source bar
set top_y [expr {$y_source + 0.16}]
via1 $dev(PS,c1) $top_y
via1 $dev(PM,in_x) $top_y
vwire m1 $dev(PM,in_x) $dev(PM,sbar) $top_y 0.23
hwire m2 $dev(PS,c1) $dev(PM,in_x) $top_y 0.26

# VDD: switch source, well taps and rail
set vdd_y [expr {$y_source + 0.75}]
vwire m1 $dev(PS,c0) $y_source [expr {$vdd_y + 0.16}] 0.23
via1 $dev(PS,c0) $vdd_y
set vdd_tap_x [expr {$dev(PM,x0) - 1.0}]
tap n [expr {$vdd_tap_x - 0.225}] [expr {$vdd_y + 0.45}] [expr {$vdd_tap_x + 0.225}] $dev(PM,y1)
vwire m1 $vdd_tap_x [expr {$vdd_y - 0.16}] [expr {$vdd_y + 0.6}] 0.23
via1 $vdd_tap_x $vdd_y
hwire m2 $dev(PS,c0) $vdd_x $vdd_y 0.26
rail_stack $vdd_y
tap n [expr {$vdd_x - 0.3}] [expr {$y_source - 0.1}] [expr {$vdd_x + 0.3}] $dev(PM,y1)

# COL: cascode output to its strap
set col_y [expr {$vdd_y + 0.65}]
vwire m1 $dev(PC,out_x) $dev(PC,sbar) [expr {$col_y + 0.16}] 0.23
via1 $dev(PC,out_x) $col_y
hwire m2 $strap(COL) $dev(PC,out_x) $col_y 0.26
via2 $strap(COL) $col_y

# Well, with the collector strip up to the dummy above
set source_well_top [expr {$dev(PM,y1) + 0.3}]
rect nwell $pixel_well_x [expr {$y_source - 0.3}] $tile_width $source_well_top
rect nwell $collector(x0) $source_well_top $collector(x1) $source_height
property FIXED_BBOX "0 0 [expr {round($tile_width * 100)}] [expr {round($source_height * 100)}]"
save column_source

# ---------------------------------------------------------------------------
# Core: column source, dummy, sixteen tiles and a dummy, bottom to top

proc place {cell y name} {
    box values 0um [g $y]um 0um [g $y]um
    getcell $cell
    identify $name
}

load core -silent
place column_source 0 source
place core_dummy $source_height dummy_low
for {set row 0} {$row < 16} {incr row} {
    place pixel [expr {$source_height + ($row + 1) * $tile_height}] pixel$row
}
set core_height [expr {$source_height + 18 * $tile_height}]
place core_dummy [expr {$core_height - $tile_height}] dummy_high

# Port labels on metal, in the order of the core's subcircuit
proc pin {name layer x1 y1 x2 y2} {
    global port_index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index]
}
set port_index 0
pin VDD m1 [expr {$tile_width - $rail_width}] 0 $tile_width 0.5
pin VSS m1 0 0 $rail_width 0.5
foreach name {COL IREF VREF VBK VBC VCL} {
    pin $name m3 [expr {$strap($name) - 0.2}] 0 [expr {$strap($name) + 0.2}] 0.7
}
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$source_height + ($row + 1) * $tile_height + $pd_y}]
    pin PD$row m2 [expr {$tile_width - 0.3}] [expr {$y - 0.13}] $tile_width [expr {$y + 0.13}]
}
foreach line {SEL SELB CALG CALD CALS CALSB CLAMPB} {
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$source_height + ($row + 1) * $tile_height + $row_y($line)}]
        pin $line$row m2 0 [expr {$y - $row_width / 2.0}] 0.3 [expr {$y + $row_width / 2.0}]
    }
}
save core
gds write core.gds
