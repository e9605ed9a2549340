# device sizes in um: generator, width, length (a resistor has its length alone); capacitors
# xcb and xcc in fF, xc7 as its side. xplate is the sampler's xbotp and xbotn, since the
# bootstrap already has an xbot.
array set size {
    xd1p  {pfet_01v8 0.84 0.15}  xd1n  {nfet_01v8 0.42 0.15}  xd1c {nfet_01v8 3.6 1}
    xd2p  {pfet_01v8 0.84 0.15}  xd2n  {nfet_01v8 0.42 0.15}
    xinp1 {pfet_01v8 1.68 0.15}  xinp2 {pfet_01v8 1.68 0.15}
    xinn1 {nfet_01v8 0.42 0.15}  xinn2 {nfet_01v8 0.42 0.15}
    xn1p1 {pfet_01v8 1.68 0.15}  xn1p2 {pfet_01v8 1.68 0.15}
    xn1n1 {nfet_01v8 0.84 0.15}  xn1n2 {nfet_01v8 0.84 0.15}
    xb1p  {pfet_01v8 1.68 0.15}  xb1n  {nfet_01v8 0.84 0.15}
    xb2p  {pfet_01v8 1.6 0.15}   xb2n  {nfet_01v8 0.8 0.15}
    xn2p1 {pfet_01v8 1.68 0.15}  xn2p2 {pfet_01v8 1.68 0.15}
    xn2n1 {nfet_01v8 0.84 0.15}  xn2n2 {nfet_01v8 0.84 0.15}
    xb3p  {pfet_01v8 1.68 0.15}  xb3n  {nfet_01v8 0.84 0.15}
    xb4p  {pfet_01v8 1.6 0.15}   xb4n  {nfet_01v8 0.8 0.15}
    xoffp {pfet_01v8 1.6 0.15}   xoffn {nfet_01v8 0.8 0.15}
    xchg  {pfet_01v8_hvt 0.42 0.15}  xin {nfet_01v8_lvt 3 0.15}
    xbot  {nfet_01v8 0.5 0.15}   xpass {pfet_01v8 2 0.15}
    xbyp  {pfet_01v8 2 0.15}     xret  {nfet_01v8 0.5 0.3}
    xbp   {pfet_01v8 0.42 0.15}  xbn   {nfet_01v8 0.42 0.5}
    xctlu {pfet_01v8 0.42 0.15}  xcs   {nfet_01v8 2 0.15}
    xctln {nfet_01v8 2 0.15}     xsw   {nfet_01v8 4 0.15}
    xdum  {nfet_01v8 4 0.15}     xctlg {nfet_01v8 0.42 2}
    xbotb {nfet_01v8 0.5 0.15}   xdelayc {nfet_01v8 2 2}
    xgcas {nfet_01v8 0.5 0.15}   xgdis {nfet_01v8 0.5 0.15}
    xbg1p {pfet_01v8 1.6 0.4}    xbg2p {pfet_01v8 1.6 0.4}
    xbg1n {nfet_01v8 0.42 0.15}  xbg2n {nfet_01v8 0.42 0.15}
    xbgip {pfet_01v8 2 0.15}     xbgin {nfet_01v8 2 0.15}
    xplate {nfet_01v8 10 0.15}
    xshape {res_high_po_0p35 20}  xdelay {res_high_po_0p35 20}
    xcb 280  xcc 50  xc7 10.43
}

# floorplan; a dash among the half nets leaves a riser column empty, quiet nets take their
# tracks in the order given, and the upper nets run their tracks on metal 3
set pitch 0.45
set riser_pitch 0.6
set center_nets {d1 phx a n1 n1b vss vdd phi bg ph share bgb n2 n2b phib}
set half_nets {bodyp offp ctlbp latep gmidp lowp inp - topp}
set shared {vdd vss ph phi phib}
set ports {inp inn topp topn ph share vdd vss}
set quiet {gatep gaten cbp cbn ctlp ctln topp topn midp midn}
set upper {gatep gaten midp midn}

# driver rows from the axis outwards, left and right of the riser column: drain, gate, source
set driver {
    V -1 { {tap vdd} {xd1p d1 ph vdd} {xd2p phx d1 vdd} {xinp1 as ph vdd} {xinp2 a phx as}
           {xn1p1 n1s a vdd} {xn1p2 n1 phib n1s} {xb1p n1b n1 vdd} {xb2p phi n1b vdd} }
    V 1  { {tap vdd} {xbg1p bgs ph vdd} {xbg2p bgb share bgs} {xbgip bg bgb vdd}
           {xn2p1 n2s ph vdd} {xn2p2 n2 phi n2s} {xb3p n2b n2 vdd} {xb4p phib n2b vdd} }
    S -1 { {tap vss} {xd1n d1 ph vss} {xd2n phx d1 vss} {xinn1 a ph vss} {xinn2 a phx vss}
           {xn1n1 n1 a vss} {xn1n2 n1 phib vss} {xb1n n1b n1 vss} {xb2n phi n1b vss} }
    S 1  { {tap vss} {xd1c vss d1 vss} {xbg1n bgb ph vss} {xbg2n bgb share vss} {xbgin bg bgb vss}
           {xn2n1 n2 ph vss} {xn2n2 n2 phi vss} {xb3n n2b n2 vss} {xb4n phib n2b vss} }
}

# one half, p side, from the axis outwards; the n side is its mirror image. A slot keeps
# a column free for the short riser of a net that is sensitive to its wiring capacitance,
# 1 um wide unless given, and a tap marked riser carries the riser of its own net. The
# gatep risers of rows B and T must line up, and the widths of their slots make up the
# difference between the rows. The tap of row B stays mid-row, within 15 um of every
# n-diffusion of its well (LU.2.1).
set half {
    V { {xoffp offp phi vdd} {tap vdd} }
    S { {xdum topp vss inn} {tap vss} {xoffn offp phi vss} {xbot bodyp latep lowp} {xbotb lowp phib vss}
        {xdelayc vss latep vss} {xgdis gmidp latep lowp} }
    B { {xsw topp gatep inp} {slot ctlp} {xret gatep ctlp bodyp} {xcs ctlp vdd setp low}
        {xctlg ctlp gatep bodyp low} {slot gatep 1.2} {tap bodyp} {xbn ctlbp gatep bodyp}
        {xin bodyp gatep inp} {xgcas gatep vdd gmidp} {xctln setp phi bodyp} }
    T { {xchg vdd gatep cbp} {slot ctlp} {xpass midp ctlp cbp high} {xctlu ctlp gatep cbp low}
        {xbp ctlbp gatep cbp} {tap cbp riser} {slot gatep 2.8} {xbyp gatep ctlbp midp} }
    R { {xdelay phib latep} }
}

# capacitors of one half: name, top net, bottom net
set caps { {xc7 topp botp} {xcc ctlp offp} {xcb cbp bodyp} }

proc um {value} { return [expr {round($value * 200)}] }
proc grid {value} { return [expr {round($value * 100) / 100.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
proc via1 {x y} { square via1 $x $y 0.13 }
proc via2 {x y} { box values [um [expr {$x-0.14}]] [um [expr {$y-0.14}]] [um [expr {$x+0.14}]] [um [expr {$y+0.14}]]; sky130::via2_draw }
proc via3 {x y} { box values [um [expr {$x-0.16}]] [um [expr {$y-0.16}]] [um [expr {$x+0.16}]] [um [expr {$y+0.16}]]; sky130::via3_draw }

# the MIM side that the schematic derives from the capacitance
proc side {key} {
    global size
    if {$key eq "xc7"} { return $size(xc7) }
    return [grid [expr {sqrt($size($key) / 2.0) - 0.15}]]
}

proc net_on {net sign} {
    global shared
    if {$sign > 0 || [lsearch $shared $net] >= 0 || [string index $net end] ni {p n}} { return $net }
    return [string range $net 0 end-1][expr {[string index $net end] eq "p" ? "n" : "p"}]
}

# one generated cell per parameter set
array set made {}
proc place {name type x y orient args} {
    global made
    if {![info exists made($type,$args)]} {
        set made($type,$args) [magic::gencell_makecell sky130::$type {*}$args]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} { getcell $made($type,$args) child 0 0 } else { getcell $made($type,$args) $orient child 0 0 }
    identify $name
}

# an element: row name kind x terminals (net dx dy dir ...) m1 bottom, m1 top, cell bottom, cell top, parameters
proc element {row name x sign nets} {
    global size
    set prefix [expr {$sign > 0 ? "p_" : "n_"}]
    if {[lindex $nets 0] eq "slot"} {
        set width [expr {[llength $nets] > 2 ? [lindex $nets 2] : 1.0}]
        set center [expr {$x + $width / 2.0 * $sign}]
        return [list $center [list $row $prefix$name slot [lindex $nets 1] $center {} 0 0 0 0 {}] $width]
    }
    if {[lindex $nets 0] eq "tap"} {
        set kind [expr {$row in {V T} ? "ntap" : "ptap"}]
        return [list [expr {$x + 0.6 * $sign}] [list $row $prefix$name $kind {} [expr {$x + 0.6 * $sign}] \
            [list [net_on [lindex $nets 1] $sign] 0 0 sd] -0.21 0.16 -0.41 0.21 {}] 1.2]
    }
    if {[lindex $size($name) 0] eq "res_high_po_0p35"} {
        set l [lindex $size($name) 1]
        set length [expr {$l + 4.6}]
        set end [expr {($l / 2.0 + 1.0) * $sign}]
        set center [expr {$x + $length / 2.0 * $sign}]
        return [list $center [list $row $prefix$name res {} $center \
            [list [net_on [lindex $nets 0] $sign] [expr {-$end}] 0 sd [net_on [lindex $nets 1] $sign] $end 0 sd] \
            -0.16 0.16 -0.64 0.64 [list l $l guard 0]] $length]
    }
    lassign $size($name) type w l
    set kind [string range $type 0 3]
    set step [expr {max(1.5, $l + 1.35)}]
    set center [expr {$x + $step / 2.0 * $sign}]
    set yc [expr {$kind eq "nfet" ? -0.155 : -0.18}]
    set yg [expr {$w / 2.0 + ($kind eq "nfet" ? 0.12 : 0.14)}]
    set dx [expr {($l / 2.0 + 0.145) * $sign}]
    lassign $nets d g s align
    set terms [list [net_on $d $sign] [expr {-$dx}] $yc sd [net_on $g $sign] 0 $yg g [net_on $s $sign] $dx $yc sd]
    set cellbottom [expr {$yc - $w / 2.0 - ($kind eq "nfet" ? 0.13 : 0.31)}]
    return [list $center [list $row $prefix$name $kind $type $center $terms [expr {$yc - $w / 2.0}] [expr {$yg + 0.13}] \
        $cellbottom [expr {$yg + 0.185}] [list w $w l $l] $align] $step]
}

set center_half [expr {([llength $center_nets] - 1) * $riser_pitch / 2.0}]
set elements {}
set reach 0
foreach {row sign list} $driver {
    set cursor [expr {($center_half + 1.3) * $sign}]
    foreach item $list {
        set connections [expr {[lindex $item 0] eq "tap" ? $item : [lrange $item 1 end]}]
        lassign [element $row [lindex $item 0] $cursor $sign $connections] center entry step
        lset entry 1 [lindex $item 0]
        lappend elements $entry
        set cursor [expr {$cursor + $step * $sign}]
        set reach [expr {max($reach, abs($cursor))}]
    }
}
set half_riser_x [expr {$reach + 0.6}]
set half_x0 [expr {$half_riser_x + ([llength $half_nets] - 1) * $riser_pitch + 2.1}]
foreach sign {1 -1} {
    foreach {row list} $half {
        set cursor [expr {($row eq "R" ? 3.5 : $half_x0) * $sign}]
        foreach item $list {
            set name [lindex $item 0]
            if {$name in {tap slot}} { set name $name[string tolower $row] }
            lassign [element $row $name $cursor $sign [expr {[lindex $item 0] in {tap slot} ? $item : [lrange $item 1 end]}]] center entry step
            if {[lindex $entry 2] eq "slot"} { set riser([net_on [lindex $entry 3] $sign]) $center }
            if {[lindex $item 2] eq "riser"} { set riser([net_on [lindex $item 1] $sign]) $center }
            lappend elements $entry
            set cursor [expr {$cursor + $step * $sign}]
        }
    }
}

# tracks: every channel holds one track per net, source and drain below the row, gates above
set rows {R V S B T}
foreach row $rows { set nets($row,sd) {}; set nets($row,g) {} }
foreach element $elements {
    lassign $element row name kind type x terms
    foreach {net dx dy dir} $terms {
        if {[lsearch $nets($row,$dir) $net] < 0} { lappend nets($row,$dir) $net }
    }
}
set nets(B,sd) [lsort -unique $nets(B,sd)]

foreach row $rows {
    set low($row) 0; set high($row) 0; set cellbottom($row) 0; set celltop($row) 0
}
foreach element $elements {
    lassign $element row name kind type x terms m1b m1t cb ct
    set low($row) [expr {min($low($row), $m1b)}]
    set high($row) [expr {max($high($row), $m1t)}]
    set cellbottom($row) [expr {min($cellbottom($row), $cb)}]
    set celltop($row) [expr {max($celltop($row), $ct)}]
}

# a device marked low or high is moved to the bottom or top of its row, which shortens
# the straps of its drain or its gate
for {set index 0} {$index < [llength $elements]} {incr index} {
    lassign [lindex $elements $index] row name kind type x terms m1b m1t cb ct params align
    if {$align eq ""} { continue }
    set shift [expr {$align eq "low" ? $low($row) - $m1b : $high($row) - $m1t}]
    set moved {}
    foreach {net dx dy dir} $terms { lappend moved $net $dx [expr {$dy + $shift}] $dir }
    lset elements $index [list $row $name $kind $type $x $moved [expr {$m1b + $shift}] [expr {$m1t + $shift}] \
        [expr {$cb + $shift}] [expr {$ct + $shift}] $params $align $shift]
}
foreach row $rows { set cellbottom($row) 0; set celltop($row) 0 }
foreach element $elements {
    lassign $element row name kind type x terms m1b m1t cb ct
    set cellbottom($row) [expr {min($cellbottom($row), $cb)}]
    set celltop($row) [expr {max($celltop($row), $ct)}]
}

# quiet nets take the tracks next to their row, the first of the list nearest, with a free
# track beside them
foreach row $rows {
    foreach dir {sd g} {
        set loud {}; set calm {}
        foreach net $quiet { if {$net in $nets($row,$dir)} { lappend calm $net } }
        if {$dir eq "sd"} { set calm [lreverse $calm] }
        foreach net $nets($row,$dir) { if {$net ni $quiet} { lappend loud $net } }
        if {$calm ne "" && $loud ne ""} {
            set nets($row,$dir) [expr {$dir eq "sd" ? [concat $loud - $calm] : [concat $calm - $loud]}]
        }
    }
}

# rows bottom up; the deep n-well encloses row B with both its channels
set y 0.0
foreach row $rows {
    if {$row eq "B"} {
        set c7_bottom [expr {$y + 3.5}]
        set y [expr {max($y + 1.0, $nwell_top + 4.6)}]
        set dnw_bottom $y
        set y [expr {$y + 0.2}]
    }
    set k 0
    foreach net $nets($row,sd) { set track($row,sd,$net) [expr {$y + 0.3 + $k * $pitch}]; incr k }
    if {$k > 0} { set y [expr {$y + 0.3 + ($k - 1) * $pitch + 0.3}] }
    set origin [expr {$y + 0.35 - $low($row)}]
    if {$row eq "B"} { set origin [expr {max($origin, $dnw_bottom + 1.45 - $low($row))}] }
    if {$row eq "T"} { set origin [expr {max($origin, $dnw_top + 4.7 - $cellbottom($row))}] }
    set row_y($row) $origin
    set y [expr {$origin + $high($row) + 0.35}]
    set k 0
    foreach net $nets($row,g) { set track($row,g,$net) [expr {$y + 0.3 + $k * $pitch}]; incr k }
    if {$k > 0} { set y [expr {$y + 0.3 + ($k - 1) * $pitch + 0.3}] }
    if {$row eq "V"} { set nwell_top [expr {$origin + $celltop(V) + 0.2}] }
    if {$row eq "B"} {
        set y [expr {max($y + 0.2, $origin + $high(B) + 1.45)}]
        set dnw_top $y
    }
}

# the shaping resistor stands upright beyond row B, its lower end on the gate track below
# that row and its upper end strapped down to the mid track of row T
set outer 0
foreach element $elements {
    lassign $element row name kind type x
    if {$row eq "B"} { set outer [expr {max($outer, $x)}] }
}
set shape_x [expr {$outer + 4.0}]
set shape_end [expr {[lindex $size(xshape) 1] / 2.0 + 1.0}]
set shape_y [expr {$track(B,sd,gatep) + $shape_end}]

# capacitor tier: buses, then the plates; a slot net lands on its top plate through a via
# stack right above its riser. The c7 pair and its ring sit lower, at the axis between the
# bootstrap rows, so that the top plate riser ends at row B. The risers that pass the pair
# (vdd, phi and bg) stand mid-column, in the gap between its plates.
set bus_nets {bodyp offp}
set cap_bottom [expr {$y + 0.5 + 3.0 + ([llength $bus_nets] - 1) * 0.8 + 0.2}]
foreach net $bus_nets { set bus($net) [expr {$cap_bottom - 3.0 - [lsearch $bus_nets $net] * 0.8}] }
set bus(topp) [expr {$c7_bottom - 3.0}]
set ring_bottom [expr {$c7_bottom - 2.2}]
set links {}
set capm_left 2.2
foreach item $caps {
    lassign $item name topnet bottomnet
    set w [side $name]
    set capm_right [expr {$capm_left + $w}]
    set bottom [expr {$name eq "xc7" ? $c7_bottom : $cap_bottom}]
    lappend placed [list $name $w [expr {$capm_left + $w / 2.0 + 0.73}] [expr {$bottom + $w / 2.0}]]
    if {[info exists riser($topnet)]} {
        lappend links [list $topnet $riser($topnet) stack [expr {$bottom + 0.8}]]
    } else {
        set x [expr {$name eq "xc7" ? $capm_right - 1.0 : $capm_left + 1.0}]
        lappend links [list $topnet $x bus [expr {$bottom + 0.8}]]
    }
    if {$name eq "xc7"} {
        set c7_right $capm_right
        set c7_outer [expr {$capm_right + 1.66}]
        set c7_top [expr {$c7_bottom + $w}]
        # xcc starts inside the riser columns so that Cb lies over the cbp slot
        set capm_left [expr {$half_x0 - 1.8}]
    } else {
        lappend links [list $bottomnet [expr {$capm_right + 1.4}] bus [expr {$cap_bottom + 0.3}]]
        set capm_left [expr {$capm_right + 1.66 + 1.5}]
    }
}
foreach link $links {
    lassign $link net x kind
    foreach sign {1 -1} {
        lappend levels([net_on $net $sign]) [expr {$kind eq "bus" ? $bus($net) : $cap_bottom - 2.1}]
    }
}
lappend levels(vss) [expr {$ring_bottom + 0.4}]

# each bottom-plate switch stands under the outer margin of its c7 plate, with the drain
# wired straight up into the plate and the source down to the ring. One bg track under both
# plates reaches the two gates.
lassign $size(xplate) plate_type plate_w plate_l
set plate_dx [expr {$plate_l / 2.0 + 0.145}]
set plate_x [expr {$c7_right + 0.55 + $plate_dx}]
set plate_y [expr {$c7_bottom + [side xc7] / 2.0 + 0.155}]
set plate_gate [expr {$plate_y + $plate_w / 2.0 + 0.12}]
lappend levels(bg) $plate_gate

# riser columns
foreach net $center_nets { set riser($net) [expr {[lsearch $center_nets $net] * $riser_pitch - $center_half}] }
foreach net $half_nets {
    set x [expr {$half_riser_x + [lsearch $half_nets $net] * $riser_pitch}]
    if {[info exists riser($net)]} { error "$net has a slot and a column" }
    set riser($net) $x
    set riser([net_on $net -1]) [expr {-$x}]
}

cellname create core
load core
select top cell
edit

# devices
foreach element $elements {
    lassign $element row name kind type x terms m1b m1t cb ct params align shift
    set y [expr {$row_y($row) + ($shift eq "" ? 0 : $shift)}]
    switch $kind {
        nfet - pfet { place $name sky130_fd_pr__$type $x $y "" {*}$params guard 0 topc 1 botc 0 }
        res  { place $name sky130_fd_pr__res_high_po_0p35 $x $y 90 {*}$params }
    }
}

foreach sign {1 -1} {
    place [expr {$sign > 0 ? "p_" : "n_"}]xplate sky130_fd_pr__$plate_type [expr {$plate_x * $sign}] $plate_y "" \
        w $plate_w l $plate_l guard 0 topc 1 botc 0
    place [expr {$sign > 0 ? "p_" : "n_"}]xshape sky130_fd_pr__res_high_po_0p35 [expr {$shape_x * $sign}] $shape_y "" \
        l [lindex $size(xshape) 1] guard 0
}

# taps, painted once every generator has run: the first generated cell reloads the
# unsaved top cell and drops whatever was painted before it
foreach element $elements {
    lassign $element row name kind type x
    set y $row_y($row)
    switch $kind {
        ptap - ntap {
            set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
            set diffusion [expr {$kind eq "ptap" ? "psd" : "nsd"}]
            square $diffusion $x $y 0.21
            square $contact $x $y 0.085
            rect li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
            square mcon $x $y 0.085
            square m1 $x $y 0.16
        }
    }
}

# wells
foreach sign {1 -1} {
    set xs {}
    foreach element $elements {
        lassign $element row name kind type x
        if {$row eq "B" && $x * $sign > 0} { lappend xs [expr {abs($x)}] }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 2.0}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 2.0}]
    box values [um [expr {$sign > 0 ? $x1 : -$x2}]] [um $dnw_bottom] [um [expr {$sign > 0 ? $x2 : -$x1}]] [um $dnw_top]
    sky130::deep_nwell_draw

    # the tap sits on the top edge, right under the vdd track of row T
    set tap_x [expr {($x1 + 1.0) * $sign}]
    set tap_y [expr {$dnw_top + 0.03}]
    square mcon $tap_x $tap_y 0.085
    rect m1 [expr {$tap_x-0.16}] [expr {$tap_y-0.16}] [expr {$tap_x+0.16}] [expr {$track(T,sd,vdd)+0.13}]
    lappend dnw_taps $tap_x
}
foreach row {V T} {
    foreach sign {1 -1} {
        set xs {}
        foreach element $elements {
            lassign $element r name kind type x
            if {$r eq $row && ($row eq "V" || $x * $sign > 0)} { lappend xs $x }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
        rect nwell $x1 [expr {$row_y($row) + $cellbottom($row) - 0.2}] $x2 [expr {$row_y($row) + $celltop($row) + 0.2}]
    }
}

# straps from every terminal to its track
proc reach {net y x} {
    global span
    if {[info exists span($net,$y)]} {
        lassign $span($net,$y) a b
        set span($net,$y) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { set span($net,$y) [list $x $x] }
}
proc land {net x y} {
    global upper
    if {$net in $upper} { via2 $x $y } else { via1 $x $y }
}
proc strap {net x y ty} {
    via1 $x $y
    rect m2 [expr {$x-0.13}] [expr {min($y,$ty)-0.16}] [expr {$x+0.13}] [expr {max($y,$ty)+0.16}]
    land $net $x $ty
    reach $net $ty $x
}
foreach element $elements {
    lassign $element row name kind type x terms
    set y0 $row_y($row)
    foreach {net dx dy dir} $terms {
        set tx [expr {$x + $dx}]
        set ty [expr {$y0 + $dy}]
        switch $dir {
            sd { if {$kind in {nfet pfet}} { rect m1 [expr {$tx-0.13}] [expr {$ty-0.16}] [expr {$tx+0.13}] [expr {$ty+0.16}] } }
            g  { rect m1 [expr {$tx-0.16}] [expr {$ty-0.13}] [expr {$tx+0.16}] [expr {$ty+0.13}] }
        }
        if {$kind eq "res"} { square m1 $tx $ty 0.16 }
        strap $net $tx $ty $track($row,$dir,$net)
    }
}
foreach x $dnw_taps { reach vdd $track(T,sd,vdd) $x }
foreach sign {1 -1} {
    set x [expr {$shape_x * $sign}]
    foreach {net y row} [list gatep [expr {$shape_y - $shape_end}] B midp [expr {$shape_y + $shape_end}] T] {
        square m1 $x $y 0.16
        strap [net_on $net $sign] $x $y $track($row,sd,[net_on $net $sign])
    }
}

# which nets need a riser
foreach name [array names track] {
    lassign [split $name ,] row dir net
    if {$net ne "-"} { lappend levels($net) $track($name) }
}
foreach net [array names levels] {
    if {[llength $levels($net)] < 2 && [lsearch $ports $net] < 0} { continue }
    if {![info exists riser($net)]} { error "no riser column for $net" }
    set x $riser($net)
    set ys [lsort -real $levels($net)]
    rect m2 [expr {$x-0.13}] [expr {[lindex $ys 0]-0.16}] [expr {$x+0.13}] [expr {[lindex $ys end]+0.16}]
    foreach name [array names track *,$net] { land $net $x $track($name); reach $net $track($name) $x }
    set mid($net) [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
}

# tracks, the boosted nets on metal 3
foreach name [array names span] {
    lassign [split $name ,] net y
    lassign $span($name) a b
    if {$net in $upper} {
        rect m3 [expr {$a-0.2}] [expr {$y-0.15}] [expr {$b+0.2}] [expr {$y+0.15}]
    } else {
        rect m1 [expr {$a-0.16}] [expr {$y-0.13}] [expr {$b+0.16}] [expr {$y+0.13}]
    }
}

# capacitors, mirrored, the c7 pair side by side at the axis
foreach sign {1 -1} {
    foreach item $placed {
        lassign $item name w x y
        place [expr {$sign > 0 ? "p_" : "n_"}]$name sky130_fd_pr__cap_mim_m3_1 [expr {$x * $sign}] $y \
            [expr {$sign > 0 ? "" : "h"}] w $w l $w
    }
    foreach link $links {
        lassign $link net x kind link_top
        set lx [expr {$x * $sign}]
        if {$kind eq "stack"} {
            set y [expr {$cap_bottom - 1.6}]
            via2 $lx [expr {$y - 0.5}]
            rect m3 [expr {$lx - 0.2}] [expr {$y - 0.7}] [expr {$lx + 0.2}] [expr {$y + 0.2}]
        } else {
            set y $bus($net)
            set rx $riser([net_on $net $sign])
            via2 $rx $y
            rect m3 [expr {min($rx,$lx) - 0.2}] [expr {$y-0.2}] [expr {max($rx,$lx) + 0.2}] [expr {$y+0.2}]
        }
        via3 $lx $y
        rect m4 [expr {$lx - 0.2}] $y [expr {$lx + 0.2}] $link_top
    }
}

# dummy ring on metal 3 around the c7 pair, on vss
set ring_top [expr {$c7_top + 1.4}]
set ring_inner [expr {$c7_outer + 1.2}]
set ring_outer [expr {$ring_inner + 0.8}]
set ring_y [expr {$ring_bottom + 0.4}]
rect m3 [expr {-$ring_outer}] $ring_bottom $ring_outer [expr {$ring_bottom+0.8}]
rect m3 [expr {-$ring_outer}] $ring_top $ring_outer [expr {$ring_top+0.8}]
rect m3 [expr {-$ring_outer}] $ring_bottom [expr {-$ring_inner}] [expr {$ring_top+0.8}]
rect m3 $ring_inner $ring_bottom $ring_outer [expr {$ring_top+0.8}]
via2 $riser(vss) $ring_y

# bottom-plate switch wiring
set plate_sd [expr {$plate_y - 0.155}]
set plate_low [expr {$plate_sd - $plate_w / 2.0}]
set plate_high [expr {$plate_sd + $plate_w / 2.0}]
foreach sign {1 -1} {
    set drain [expr {($plate_x - $plate_dx) * $sign}]
    rect m1 [expr {$drain-0.13}] $plate_low [expr {$drain+0.13}] $plate_high
    rect m2 [expr {$drain-0.14}] [expr {$plate_low+0.1}] [expr {$drain+0.14}] [expr {$plate_high-0.1}]
    for {set y [expr {$plate_low + 0.3}]} {$y < $plate_high - 0.8} {set y [expr {$y + 1.0}]} {
        via1 $drain $y
        via2 $drain [expr {$y + 0.5}]
    }

    set source [expr {($plate_x + $plate_dx) * $sign}]
    rect m1 [expr {$source-0.13}] [expr {$ring_y+0.34}] [expr {$source+0.13}] $plate_sd
    set tap [expr {$plate_low - 0.6}]
    square psd $source $tap 0.21
    square psc $source $tap 0.085
    rect li [expr {$source-0.085}] [expr {$tap-0.165}] [expr {$source+0.085}] [expr {$tap+0.165}]
    square mcon $source $tap 0.085
    via1 $source [expr {$ring_y + 0.5}]
    rect m2 [expr {$source-0.14}] [expr {$ring_y-0.16}] [expr {$source+0.14}] [expr {$ring_y+0.66}]
    via2 $source $ring_y
}
rect m1 [expr {-$plate_x-0.16}] [expr {$plate_gate-0.13}] [expr {$plate_x+0.16}] [expr {$plate_gate+0.13}]
via1 $riser(bg) $plate_gate

# port labels on the risers
set index 1
foreach net $ports {
    box values [um $riser($net)] [um $mid($net)] [um $riser($net)] [um $mid($net)]
    label $net c m2
    port make $index
    incr index
}

puts "core holds [llength [cellname list children core]] generated cells"
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
