# RAJAH-BALUN core layout, drawn from the SKY130 device generators (Magic, batch).

# Device sizes: W in um over all fingers, L in um, and the low-Vt flavour where it is used
set size(MCG)  {w 115.2 nf 32 l 0.15 flavour lvt}
set size(MCGC) {w 32    nf 4  l 0.25 flavour lvt}
set size(MCS)  {w 450   nf 75 l 0.16 flavour lvt}
set size(ML)   {w 32    nf 4  l 0.25 flavour lvt}
set size(MB)   {w 32    nf 4  l 0.25 flavour lvt}
set size(MR)   {w 7.2   nf 2  l 0.18}
set size(MRC)  {w 48    nf 8  l 0.18}
set size(MN)   {w 7.2   nf 2  l 0.18}
set size(MNC)  {w 48    nf 8  l 0.18}
set size(MS)   {w 96    nf 16 l 0.16 flavour lvt}
set size(MSC)  {w 288   nf 48 l 0.18}
set size(MG)   {w 57.6  nf 16 l 0.15 flavour lvt}
set size(MGC)  {w 384   nf 64 l 0.18}
set size(MBR)  {w 48    nf 8  l 0.18}
set size(MBC)  {w 0.93  nf 1  l 0.25 flavour lvt}
set size(MSU)  {w 1     nf 1  l 0.5}
set size(MPD)  {w 320   nf 4  l 0.5}
set size(MPC)  {w 160   nf 2  l 0.5}
set size(MPR)  {w 320   nf 4  l 0.5}
set size(MPS)  {w 2119.2 nf 24 l 0.5}
set size(MPG)  {w 2668  nf 32 l 0.5}
set size(RLP1) {l 5.675}
set size(RLP2) {l 5.675}
set size(RLN1) {l 5.675}
set size(RLN2) {l 5.675}
set size(RLB1) {l 5.675}
set size(RLB2) {l 5.675}
set size(RBG)  {l 20}
set size(RBS)  {l 43}
set size(RBC)  {l 10}
set size(RC)   {l 5.67}
set size(RR)   {l 2.835}
set size(CC)   {w 65 l 65 m 2}
set size(CG)   {w 30 l 30 m 6}
set size(CAS)  {w 30 l 30 m 3}
set size(CD)   {w 5  l 5  m 1}

# Drawing choices
set dummies  1                   ;# dummy fingers at each end of a MOSFET
set segments(RBG) 3              ;# bias resistors as straight segments in series (odd,
set segments(RBS) 3              ;# so the far end is at the top)
set cap_rows 3                   ;# MIM units stacked in one column (C_G, C_CAS)
set cc_rows  2

set top rajah_balun

# Geometry helpers (um, snapped to the 5 nm grid)

proc g {v} { expr {round($v * 200.0) / 200.0} }

proc box_um {x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# Vias, centred on (x, y), w by h.  Each via also paints its upper metal a little
# larger, since Magic asks for an all-round upper enclosure on via2 and via3.
proc via1 {x y {w 0.26} {h 0.26}} {
    rect via1 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}
proc via2 {x y {w 0.3} {h 0.3}} {
    rect m3 [expr {$x - $w/2 - 0.04}] [expr {$y - $h/2 - 0.04}] \
        [expr {$x + $w/2 + 0.04}] [expr {$y + $h/2 + 0.04}]
    rect via2 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}
proc via3 {x y {w 0.4} {h 0.4}} {
    rect m3 [expr {$x - $w/2 - 0.06}] [expr {$y - $h/2 - 0.06}] \
        [expr {$x + $w/2 + 0.06}] [expr {$y + $h/2 + 0.06}]
    rect m4 [expr {$x - $w/2 - 0.06}] [expr {$y - $h/2 - 0.06}] \
        [expr {$x + $w/2 + 0.06}] [expr {$y + $h/2 + 0.06}]
    rect via3 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# Straight wires: a vertical one from y0 to y1 at x, a horizontal one from x0 to x1 at y
proc vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w/2}] $y0 [expr {$x + $w/2}] $y1 }
proc hwire {layer y x0 x1 w} { rect $layer $x0 [expr {$y - $w/2}] $x1 [expr {$y + $w/2}] }

proc pin {name layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
}

# Device cells

# Shapes of one layer in a saved cell, in um: {x0 y0 x1 y1} each
proc shapes {cell layer} {
    set f [open $cell.mag]
    set unit 0.01
    set current ""
    set found {}
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set unit [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            lappend found [list [expr {$x0 * $unit}] [expr {$y0 * $unit}] \
                               [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        }
    }
    close $f
    return $found
}

# Bounding box of a saved cell, from its drawn layers
proc extent {cell} {
    load $cell
    select top cell
    set b [box values]
    set s [cif scale out]
    return [list [expr {[lindex $b 0] * $s}] [expr {[lindex $b 1] * $s}] \
                 [expr {[lindex $b 2] * $s}] [expr {[lindex $b 3] * $s}]]
}

proc make {cell device params} {
    load $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    save $cell
}

proc centre_x {r} { expr {([lindex $r 0] + [lindex $r 2]) / 2.0} }
proc centre_y {r} { expr {([lindex $r 1] + [lindex $r 3]) / 2.0} }

# A MOSFET (type n or p) of nf active fingers plus d dummy fingers at each end, in its
# guard ring with first metal on the ring's top and bottom sides.
proc make_mos {cell type spec d} {
    global info
    set nf [dict get $spec nf]
    set lvt [expr {[dict exists $spec flavour] && [dict get $spec flavour] eq "lvt" ? "lvt" : ""}]
    make $cell sky130_fd_pr__${type}fet_01v8[expr {$lvt eq "" ? "" : "_lvt"}] \
        [list w [expr {double([dict get $spec w]) / $nf}] \
        l [dict get $spec l] nf [expr {$nf + 2 * $d}] guard 1 viagt 100 viagb 100]
    set columns [lsort -real -index 0 [lmap r [shapes $cell ${type}diffc] {
        list [centre_x $r] [lindex $r 1] [lindex $r 3]}]]
    set gates [lsort -real [lmap r [shapes $cell ${type}mos$lvt] {centre_x $r}]]
    set pads {}
    foreach r [shapes $cell polycont] {
        set x [centre_x $r]
        set finger 0
        set best 1e9
        for {set i 0} {$i < [llength $gates]} {incr i} {
            set dist [expr {abs([lindex $gates $i] - $x)}]
            if {$dist < $best} { set best $dist; set finger $i }
        }
        lappend pads [list $finger $x [centre_y $r] [expr {[lindex $r 0] - 0.06}] \
                          [expr {[lindex $r 2] + 0.06}]]
    }
    set ring [shapes $cell [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]]
    set ys [lmap r $ring {centre_y $r}]
    set xs [lmap r $ring {centre_x $r}]
    set info($cell) [dict create columns $columns pads $pads d $d \
        nf [expr {$nf + 2 * $d}] ring_top [tcl::mathfunc::max {*}$ys] \
        ring_bottom [tcl::mathfunc::min {*}$ys] ring_left [tcl::mathfunc::min {*}$xs] \
        ring_right [tcl::mathfunc::max {*}$xs] extent [extent $cell]]
}

proc make_res {cell device length segments} {
    global info
    make $cell $device [list l $length nx $segments viagl 100]
    set ends [lmap r [shapes $cell xpolycontact] {list [centre_x $r] [centre_y $r] {*}$r}]
    set ring [shapes $cell psubdiffcont]
    set info($cell) [dict create ends [lsort -real -index 0 $ends] \
        ring_left [tcl::mathfunc::min {*}[lmap r $ring {centre_x $r}]] \
        ring_right [tcl::mathfunc::max {*}[lmap r $ring {centre_x $r}]] \
        ring_top [tcl::mathfunc::max {*}[lmap r $ring {centre_y $r}]] \
        ring_bottom [tcl::mathfunc::min {*}[lmap r $ring {centre_y $r}]] \
        extent [extent $cell]]
}

# One column of MIM units.  The generator joins the top plates down the column's middle
# and the bottom plates in a fourth-metal strip on the right, over the plate's contacts.
proc make_mim {cell spec rows} {
    global info
    make $cell sky130_fd_pr__cap_mim_m3_1 [list w [dict get $spec w] l [dict get $spec l] \
        nx 1 ny $rows]
    set top [shapes $cell mimcapcontact]
    set contacts [shapes $cell via3]
    set info($cell) [dict create extent [extent $cell] \
        top_x [expr {([tcl::mathfunc::min {*}[lmap r $top {lindex $r 0}]] + \
                      [tcl::mathfunc::max {*}[lmap r $top {lindex $r 2}]]) / 2}] \
        top_y [tcl::mathfunc::max {*}[lmap r $top {lindex $r 3}]] \
        bottom_x0 [expr {[tcl::mathfunc::min {*}[lmap r $contacts {lindex $r 0}]] - 0.08}] \
        bottom_x1 [expr {[tcl::mathfunc::max {*}[lmap r $contacts {lindex $r 2}]] + 0.08}]]
}

# Generate every device cell

foreach name {MCG MCS MCGC ML MB MG MS MR MN MRC MNC MSC MGC MBR MBC MSU} {
    make_mos rb_[string tolower $name] n $size($name) $dummies
}
foreach name {MPD MPC MPR MPS MPG} {
    make_mos rb_[string tolower $name] p $size($name) $dummies
}
foreach name {RLP1 RLP2 RLN1 RLN2 RLB1 RLB2} {
    make_res rb_[string tolower $name] sky130_fd_pr__res_high_po_2p85 [dict get $size($name) l] 1
}
make_res rb_rld sky130_fd_pr__res_high_po_2p85 [dict get $size(RLP1) l] 1
foreach name {RBG RBS RBC RC RR} {
    set n [expr {[info exists segments($name)] ? $segments($name) : 1}]
    make_res rb_[string tolower $name] sky130_fd_pr__res_high_po_0p35 \
        [expr {double([dict get $size($name) l]) / $n}] $n
}
foreach {name rows} [list CC $cc_rows CG $cap_rows CAS $cap_rows CD 1] {
    set units [dict get $size($name) m]
    set columns($name) {}
    for {set column 0} {$units > 0} {incr column} {
        set n [expr {min($rows, $units)}]
        make_mim rb_[string tolower $name]_$column $size($name) $n
        lappend columns($name) rb_[string tolower $name]_$column
        incr units -$n
    }
}

# Placed devices and their own straps

proc place {name cell x y} {
    box_um $x $y $x $y
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify $name
}

# A MOSFET with its centre at (x, y).  Sources take a second-metal band over the lower
# half of the fingers, drains one over the upper half.  A dummy finger's outer
# diffusion and gate join the diffusion it shares, so it is shorted.  Gate pads are
# strapped in first metal on each row and in second metal to a joiner outside the ring
# on the given side.  Returns the bands, the gate links and the joiner.
proc mos {name cell x y side} {
    global info
    set i $info($cell)
    place $name $cell $x $y
    set d [dict get $i d]
    set nf [dict get $i nf]
    set columns [dict get $i columns]
    set c0 [expr {$y + [lindex $columns 0 1]}]
    set c1 [expr {$y + [lindex $columns 0 2]}]
    set mid [expr {($c0 + $c1) / 2.0}]
    set left [expr {$x + [lindex $columns 0 0] - 0.16}]
    set right [expr {$x + [lindex $columns end 0] + 0.16}]
    set band(source) [list $left [expr {$c0 + 0.1}] $right [expr {$mid - 0.2}]]
    set band(drain) [list $left [expr {$mid + 0.2}] $right [expr {$c1 - 0.1}]]
    if {$c1 - $c0 < 1.6} {
        # Fingers too short for two bands: one finger only, its source pad on the left
        # and its drain pad on the right, each over its dummy's diffusion too
        if {$nf - 2 * $d != 1} { error "$name: a short finger is drawn only as a single finger" }
        set split [expr {$x + ([lindex $columns $d 0] + [lindex $columns [expr {$d + 1}] 0]) / 2}]
        set band(source) [list $left [expr {$mid - 0.2}] [expr {$split - 0.2}] [expr {$mid + 0.2}]]
        set band(drain) [list [expr {$split + 0.2}] [expr {$mid - 0.2}] $right [expr {$mid + 0.2}]]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set k [expr {min(max($j, $d), $nf - $d)}]
        set net [expr {($k - $d) % 2 ? "drain" : "source"}]
        lassign $band($net) bx0 by0 bx1 by1
        set cx [expr {$x + [lindex $columns $j 0]}]
        set vy0 [expr {min($by0, ($by0 + $by1) / 2 - 0.13)}]
        set vy1 [expr {max($by1, ($by0 + $by1) / 2 + 0.13)}]
        rect m1 [expr {$cx - 0.13}] [expr {$vy0 - 0.06}] [expr {$cx + 0.13}] [expr {$vy1 + 0.06}]
        rect via1 [expr {$cx - 0.13}] $vy0 [expr {$cx + 0.13}] $vy1
    }
    foreach net {source drain} { rect m2 {*}$band($net) }

    set joiner [expr {$side eq "left" ? $x + [dict get $i ring_left] - 0.885 \
                                      : $x + [dict get $i ring_right] + 0.885}]
    set rows {}
    foreach row {top bottom} {
        set active {}
        foreach pad [dict get $i pads] {
            lassign $pad finger px py px0 px1
            if {($row eq "top") != ($py > 0)} continue
            set py [expr {$y + $py}]
            set px0 [expr {$x + $px0}]
            set px1 [expr {$x + $px1}]
            if {$finger >= $d && $finger < $nf - $d} {
                lappend active [list $px0 $px1 $py]
                continue
            }
            # Dummy gate onto its outer diffusion, round the column's far end
            set column [expr {$finger < $d ? 0 : $nf}]
            set cx [expr {$x + [lindex $columns $column 0]}]
            set edge [expr {$row eq "top" ? $c1 : $c0}]
            rect m1 [expr {$cx - 0.115}] $edge [expr {$cx + 0.115}] [expr {$py + ($py > $y ? 0.115 : -0.115)}]
            rect m1 [expr {min($cx - 0.115, $px0)}] [expr {$py - 0.115}] \
                [expr {max($cx + 0.115, $px1)}] [expr {$py + 0.115}]
        }
        if {$active eq {}} continue
        set sx0 [tcl::mathfunc::min {*}[lmap a $active {lindex $a 0}]]
        set sx1 [tcl::mathfunc::max {*}[lmap a $active {lindex $a 1}]]
        set py [lindex $active 0 2]
        if {$sx1 - $sx0 < 0.4} {
            set sc [expr {($sx0 + $sx1) / 2.0}]
            set sx0 [expr {$sc - 0.2}]
            set sx1 [expr {$sc + 0.2}]
        }
        hwire m1 $py $sx0 $sx1 0.26
        rect via1 [expr {$sx0 + 0.05}] [expr {$py - 0.13}] [expr {$sx1 - 0.05}] [expr {$py + 0.13}]
        hwire m2 $py [expr {min($sx0, $joiner - 0.2)}] [expr {max($sx1, $joiner + 0.2)}] 0.3
        set link($row) [list [expr {min($sx0, $joiner - 0.2)}] [expr {$py - 0.15}] \
                            [expr {max($sx1, $joiner + 0.2)}] [expr {$py + 0.15}]]
        lappend rows $py
    }
    set jy0 [expr {[tcl::mathfunc::min {*}$rows] - 0.15}]
    set jy1 [expr {[tcl::mathfunc::max {*}$rows] + 0.15}]
    vwire m2 $joiner $jy0 $jy1 0.4
    # A short single finger has its gate pad on one side only
    foreach row {top bottom} { if {![info exists link($row)]} { set link($row) {} } }
    return [dict create source $band(source) drain $band(drain) \
        gate_top $link(top) gate_bottom $link(bottom) \
        joiner [list [expr {$joiner - 0.2}] $jy0 [expr {$joiner + 0.2}] $jy1] \
        ring_top [expr {$y + [dict get $i ring_top]}] \
        ring_bottom [expr {$y + [dict get $i ring_bottom]}] \
        ring_left [expr {$x + [dict get $i ring_left]}] \
        ring_right [expr {$x + [dict get $i ring_right]}] x $x y $y]
}

# A cell of dummy fingers only: every diffusion, gate and the ring tied in first metal
proc mos_dummy {name cell x y} {
    global info
    set i $info($cell)
    place $name $cell $x $y
    set columns [dict get $i columns]
    rect m1 [expr {$x + [lindex $columns 0 0] - 0.115}] [expr {$y + [dict get $i ring_bottom]}] \
        [expr {$x + [lindex $columns end 0] + 0.115}] [expr {$y + [dict get $i ring_top]}]
}

# A resistor cell with its centre at (x, y); returns its contacts {x y x0 y0 x1 y1}
# in placed coordinates, lowest x first.
proc res {name cell x y} {
    global info
    place $name $cell $x $y
    lmap e [dict get $info($cell) ends] {
        lassign $e ex ey x0 y0 x1 y1
        list [expr {$x + $ex}] [expr {$y + $ey}] [expr {$x + $x0}] [expr {$y + $y0}] \
             [expr {$x + $x1}] [expr {$y + $y1}]
    }
}

# Tie a dummy resistor's contact to its ring in local interconnect
proc res_tie {contact ring_y} {
    lassign $contact ex ey x0 y0 x1 y1
    set edge [expr {$ey > $ring_y ? $y0 + 0.2 : $y1 - 0.2}]
    set inset [expr {$x1 - $x0 > 0.6 ? 0.12 : 0.0}]
    rect li [expr {$x0 + $inset}] $edge [expr {$x1 - $inset}] $ring_y
}

# Segments of a series resistor (centre height y), joined in first metal at alternate
# ends.  Returns the first segment's lower contact and the last segment's free one.
proc chain {contacts y} {
    set lo [lsort -real -index 0 [lmap e $contacts {if {[lindex $e 1] > $y} continue; set e}]]
    set hi [lsort -real -index 0 [lmap e $contacts {if {[lindex $e 1] < $y} continue; set e}]]
    set n [llength $lo]
    for {set k 0} {$k < $n - 1} {incr k} {
        set pair [expr {$k % 2 ? $lo : $hi}]
        lassign [lindex $pair $k] ax ay
        lassign [lindex $pair [expr {$k + 1}]] bx
        rect m1 [expr {$ax - 0.125}] [expr {$ay - 0.25}] [expr {$bx + 0.125}] [expr {$ay + 0.25}]
    }
    return [list [lindex $lo 0] [lindex [expr {$n % 2 ? $hi : $lo}] end]]
}

# Bias channel: a second-metal bus for each net, reached by straight third-metal drops
# (or first-metal ones from resistor contacts).  Each bus is drawn last, over the span
# of its drops.
proc drop {net x y {layer m3}} {
    global bus_y bus_span
    set by $bus_y($net)
    set past [expr {$y > $by ? -0.2 : 0.2}]
    if {$layer eq "m3"} {
        vwire m3 $x $y [expr {$by + $past}] 0.4
        via2 $x $by 0.3 0.3
    } else {
        vwire m1 $x $y [expr {$by + $past}] 0.4
        via1 $x $by
    }
    lappend bus_span($net) $x
}

proc band_drop {device band net x} {
    lassign [dict get $device $band] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    via2 $x $y 0.3 [expr {max(0.3, $y1 - $y0 - 0.3)}]
    drop $net $x $y
}

proc gate_drop {device net end} {
    lassign [dict get $device joiner] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    set y [expr {$end eq "top" ? $y1 - 0.3 : $y0 + 0.3}]
    if {$y1 - $y0 < 0.9} { set y [expr {($y0 + $y1) / 2}] }
    via2 $x $y 0.3 0.3
    drop $net $x $y
}

# First metal from a resistor contact up to height y
proc up_to {contact y} {
    lassign $contact ex ey x0 y0 x1 y1
    vwire m1 $ex [expr {$y1 - 0.3}] [expr {$y + 0.3}] 0.4
}

# Floorplan

load $top

proc ring_width {cell} {
    global info
    expr {[dict get $info($cell) ring_right] - [dict get $info($cell) ring_left]}
}
proc cell_of {name} { return rb_[string tolower $name] }
proc ring {name side} {
    global info
    dict get $info([cell_of $name]) ring_$side
}
proc left_of {name} {
    global info
    lindex [dict get $info([cell_of $name]) extent] 0
}
proc right_of {name} {
    global info
    lindex [dict get $info([cell_of $name]) extent] 2
}

# Cascode row: an all-dummy cell at each end, then M_CGC, M_B and M_L at one pitch,
# so OUTP and OUTN leave from mirror-image places about M_B.
set cascode_gap 2.0
set row {DUMA rb_mcgc MCGC rb_mcgc MB rb_mb ML rb_ml DUMB rb_mcgc}
set x 0.0
set previous ""
foreach {name cell} $row {
    if {$previous ne ""} {
        set x [expr {$x + [dict get $info($previous) ring_right] + $cascode_gap \
                        - [dict get $info($cell) ring_left]}]
    }
    set rel($name) $x
    set previous $cell
}
set axis_offset $rel(MB)
foreach {name cell} $row { set rel($name) [expr {$rel($name) - $axis_offset}] }

# Input row: M_CS centred under M_B and M_L; to its left its replica (M_S), then
# M_CG's replica (M_G) and M_CG.  Gate joiners sit on each device's left, M_CS's on
# its right.
set input_row {MCG MG MS MCS}
set rel(MCS) [expr {($rel(MB) + $rel(ML)) / 2.0}]
set previous MCS
foreach name {MS MG MCG} {
    set gap [expr {$previous eq "MCS" ? 1.2 : 2.2}]
    set rel($name) [expr {$rel($previous) + [ring $previous left] - $gap - [ring $name right]}]
    set previous $name
}

# Left to right: C_c, the device block, the mirror's PMOS, C_CAS and C_G.  The bottom
# 4 um carry GCS, GCG and VSS under everything.
set cap_base 4.0
lassign [dict get $info([lindex $columns(CC) 0]) extent] ex0 - ex1
set cc_x [expr {1.0 - $ex0}]
set cc_pitch [expr {$ex1 - $ex0 + 2.0}]
set gcg_x [expr {$cc_x + ([llength $columns(CC)] - 1) * $cc_pitch + $ex1 + 2.2}]   ;# GCG's riser
set frame_left [expr {$gcg_x + 1.7}]        ;# VSS frame, second metal
set axis [expr {$frame_left + 2.0 - $rel(MCG) - [ring MCG left]}]
foreach name [concat $input_row {DUMA MCGC MB ML DUMB}] {
    set abs($name) [expr {$axis + $rel($name)}]
}

# Under the input row, bottom up: the mirror's NMOS (row 1), the bias channel and the
# bias resistors (row 2).  The replicas' drops reach the channel through a corridor
# kept clear in row 2; row 1 starts right of it.
set row1 {MR MN MRC MNC MSC MGC MBR MBC MSU}
set row2_left {RBG RC RR}
set row2_right {RBC RBS}
set buses {VSS NR NN NS NG NB NBR VBR IREF VBN VBC VBS NP}

set low [tcl::mathfunc::min {*}[lmap name $row1 {ring $name bottom}]]
set high [tcl::mathfunc::max {*}[lmap name $row1 {ring $name top}]]
set y_r1 [expr {2.2 - $low}]
set k 0
foreach net $buses {
    set bus_y($net) [expr {$y_r1 + $high + 1.0 + 0.9 * $k}]
    set bus_span($net) {}
    incr k
}
set channel_top [expr {$bus_y([lindex $buses end]) + 0.25}]
set y_b [expr {$channel_top + 1.0}]
set tallest 0.0
foreach name [concat $row2_left $row2_right] {
    set tallest [expr {max($tallest, [ring $name top] - [ring $name bottom])}]
}
set tap_y [expr {$y_b + $tallest + 0.9}]
set low [tcl::mathfunc::min {*}[lmap name $input_row {ring $name bottom}]]
set high [tcl::mathfunc::max {*}[lmap name $input_row {ring $name top}]]
set y_in [expr {$tap_y + 0.9 + 0.85 - $low}]
set rail_top [expr {$y_in + $low + 0.115}]
set rail_y [expr {$y_in + $low - 0.35}]
set y_cas [expr {$y_in + $high + 1.93 - [ring MCGC bottom]}]

set corridor_x0 [expr {$abs(MG) + [ring MG left] - 1.3}]
set corridor_x1 [expr {$abs(MS) + [ring MS right] + 0.6}]
set x [expr {$frame_left + 1.0}]
foreach name $row2_left {
    set abs($name) [expr {$x - [left_of $name]}]
    set x [expr {$abs($name) + [right_of $name] + 0.8}]
}
if {$x > $corridor_x0 + 0.8} { error "row 2's left group runs into the replicas' corridor" }
set x $corridor_x1
foreach name $row2_right {
    set abs($name) [expr {$x - [left_of $name]}]
    set x [expr {$abs($name) + [right_of $name] + 0.8}]
}
set row2_end $x
set x $corridor_x1
foreach name $row1 {
    set abs($name) [expr {$x + 1.4 - [ring $name left]}]
    set x [expr {$abs($name) + [ring $name right] + 0.8}]
}
set row1_end $x

# Placed rows
foreach name $input_row {
    set dev($name) [mos $name [cell_of $name] $abs($name) $y_in \
        [expr {$name eq "MCS" ? "right" : "left"}]]
}
foreach {name cell} $row {
    if {[string match DUM* $name]} {
        mos_dummy $name $cell $abs($name) $y_cas
    } else {
        set dev($name) [mos $name $cell $abs($name) $y_cas left]
    }
}
foreach name $row1 {
    set dev($name) [mos $name [cell_of $name] $abs($name) $y_r1 left]
}
foreach name [concat $row2_left $row2_right] {
    set y [expr {$y_b - [ring $name bottom]}]
    set bias($name) [res $name [cell_of $name] $abs($name) $y]
    set res_y($name) $y
}
# R_L: two segments for each load in one common centroid, a dummy at each end.  The
# rings are not shared, so a segment of another length still abuts legally.  Bottoms are
# aligned, so the output stubs are equal.
set pattern {D P N B B N P D}
set count(P) 0; set count(N) 0; set count(B) 0
set pitch [expr {[ring_width rb_rlp1] + 0.77}]
set lane_w 0.8
set lane_pitch 1.2
set lane_y0 [expr {$y_cas + [dict get $info(rb_mcgc) ring_top] + 0.815}]
set stack_bottom [expr {$lane_y0 - $lane_w / 2}]
set stack_top [expr {$lane_y0 + 4 * $lane_pitch + $lane_w / 2}]
set ring_y [expr {$stack_top + 0.6}]
set k 0
foreach load $pattern {
    if {$load eq "D"} {
        set name RLD$k
        set cell rb_rld
    } else {
        set name RL$load[incr count($load)]
        set cell rb_[string tolower $name]
    }
    set x [expr {$axis + ($k - 3.5) * $pitch}]
    set y [expr {$ring_y - [dict get $info($cell) ring_bottom]}]
    set seg_x($k) $x
    set ends($k) [res $name $cell $x $y]
    set ring($k) [list [expr {$y + [dict get $info($cell) ring_bottom]}] \
                       [expr {$y + [dict get $info($cell) ring_top]}]]
    set load_at($k) $load
    incr k
}

# Output lanes in second metal under the array, BLD between OUTP and OUTN, a VSS
# shield outside each, so both outputs see the same neighbours.  Every stub and every
# drop crosses the whole stack, so each is the same length.
foreach {lane net} {0 VSS 1 OUTN 2 BLD 3 OUTP 4 VSS} {
    set lane_at($net) [expr {$lane_y0 + $lane * $lane_pitch}]
}
set lane_y(0) $lane_y0
set lane_y(4) [expr {$lane_y0 + 4 * $lane_pitch}]
set lane_x0 [expr {$axis - 2.5 * $pitch - 0.8}]
set lane_x1 [expr {$axis + 2.5 * $pitch + 0.8}]
foreach net {OUTN BLD OUTP} { hwire m2 $lane_at($net) $lane_x0 $lane_x1 $lane_w }
foreach lane {0 4} { hwire m2 $lane_y($lane) $frame_left $lane_x1 $lane_w }

set vdd_y0 [expr {[tcl::mathfunc::max {*}[lmap k [array names ring] {lindex $ring($k) 1}]] + 0.5}]
set vdd_y1 [expr {$vdd_y0 + 1.4}]
set net_of(P) OUTP; set net_of(N) OUTN; set net_of(B) BLD
foreach k [array names ends] {
    set lower [lindex [lsort -real -index 1 $ends($k)] 0]
    set upper [lindex [lsort -real -index 1 $ends($k)] end]
    lassign $lower bx by
    lassign $upper tx ty
    if {$load_at($k) eq "D"} {
        res_tie $lower [lindex $ring($k) 0]
        res_tie $upper [lindex $ring($k) 1]
        continue
    }
    vwire m1 $bx $stack_bottom [expr {$by + 0.5}] 1.0
    via1 $bx $lane_at($net_of($load_at($k))) 0.6 0.6
    vwire m1 $tx [expr {$ty - 0.5}] [expr {$vdd_y0 + 0.7}] 1.0
}

# VDD rail over the array
set x0 [expr {$seg_x(0) - 1.5}]
set x1 [expr {$seg_x(7) + 1.5}]
rect m1 $x0 $vdd_y0 $x1 $vdd_y1
rect m2 $x0 $vdd_y0 $x1 $vdd_y1
rect via1 [expr {$x0 + 0.2}] [expr {$vdd_y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$vdd_y1 - 0.2}]

# Cascode drains up to their lanes
foreach {name net} {MCGC OUTP MB BLD ML OUTN} {
    lassign [dict get $dev($name) drain] x0 y0 x1 y1
    set x [dict get $dev($name) x]
    via2 $x [expr {($y0 + $y1) / 2}] 0.6 [expr {$y1 - $y0 - 0.3}]
    vwire m3 $x [expr {($y0 + $y1) / 2}] $stack_top 0.8
    via2 $x $lane_at($net) 0.6 0.6
}

# X: M_CS's drain band up to the sources of M_B and M_L
foreach name {MB ML} {
    set x [dict get $dev($name) x]
    lassign [dict get $dev(MCS) drain] x0 y0 x1 y1
    lassign [dict get $dev($name) source] sx0 sy0 sx1 sy1
    via2 $x [expr {($y0 + $y1) / 2}] 0.6 [expr {$y1 - $y0 - 0.3}]
    vwire m3 $x [expr {($y0 + $y1) / 2}] [expr {($sy0 + $sy1) / 2}] 0.8
    via2 $x [expr {($sy0 + $sy1) / 2}] 0.6 [expr {$sy1 - $sy0 - 0.3}]
}

# DCG: M_CG's drain band, a second-metal run in the channel, M_CGC's source band
set channel_y [expr {([tcl::mathfunc::max {*}[lmap name $input_row {lindex [dict get $dev($name) gate_top] 3}]] \
                     + [lindex [dict get $dev(MCGC) gate_bottom] 1]) / 2}]
lassign [dict get $dev(MCG) drain] x0 y0 x1 y1
set dcg_x [expr {$x1 - 1.0}]
via2 $dcg_x [expr {($y0 + $y1) / 2}] 0.6 [expr {$y1 - $y0 - 0.3}]
vwire m3 $dcg_x [expr {($y0 + $y1) / 2}] $channel_y 0.8
via2 $dcg_x $channel_y 0.6 0.6
set x [dict get $dev(MCGC) x]
hwire m2 $channel_y [expr {$dcg_x - 0.5}] [expr {$x + 0.5}] 0.8
via2 $x $channel_y 0.6 0.6
lassign [dict get $dev(MCGC) source] sx0 sy0 sx1 sy1
vwire m3 $x $channel_y [expr {($sy0 + $sy1) / 2}] 0.8
via2 $x [expr {($sy0 + $sy1) / 2}] 0.6 [expr {$sy1 - $sy0 - 0.3}]

# VSS frame on the left, row rails, the array's ring
vwire m2 $frame_left 0.6 $vdd_y1 1.0
lassign [dict get $dev(MCS) joiner] jx0
rect m1 [expr {$frame_left - 0.5}] [expr {$rail_top - 0.965}] $jx0 $rail_top
foreach name $input_row {
    rect m1 [dict get $dev($name) ring_left] [expr {$rail_top - 0.1}] \
        [dict get $dev($name) ring_right] [expr {[dict get $dev($name) ring_bottom] + 0.115}]
}
via1 $frame_left $rail_y 0.6 0.6
set ring_b [dict get $dev(MCGC) ring_bottom]
rect m1 [expr {$frame_left - 0.5}] [expr {$ring_b - 0.16}] [expr {$axis + $rel(DUMB) + 3.0}] \
    [expr {$ring_b + 0.16}]
via1 $frame_left $ring_b 0.6 0.26
set x [expr {$seg_x(0) + [dict get $info(rb_rld) ring_left]}]
set y [expr {([lindex $ring(0) 0] + [lindex $ring(0) 1]) / 2}]
rect m1 [expr {$frame_left - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]
via1 $frame_left $y 0.6 0.6

# Every cascode gate on one second-metal run along the lower gate row
lassign [dict get $dev(MCGC) gate_bottom] x0 y0
lassign [dict get $dev(ML) gate_bottom] - - x1 y1
rect m2 $x0 $y0 $x1 $y1
set gcas_y [expr {($y0 + $y1) / 2}]

# First and second metal together, for a third-metal drop onto a first-metal rail
proc stack12 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via1 $x $y
    via2 $x $y
}

# Sources of M_CS and of the replicas down to the input row's VSS rail
lassign [dict get $dev(MCS) source] x0 - x1
set drops {}
foreach f {0.1 0.3 0.5 0.7 0.9} { lappend drops MCS [expr {$x0 + $f * ($x1 - $x0)}] }
foreach name {MG MS} { lappend drops $name [expr {$abs($name) + 0.8}] }
foreach {name x} $drops {
    lassign [dict get $dev($name) source] x0 y0 x1 y1
    via2 $x [expr {($y0 + $y1) / 2}] 0.3 [expr {$y1 - $y0 - 0.3}]
    vwire m3 $x [expr {($y0 + $y1) / 2}] $rail_y 0.4
    stack12 $x $rail_y
}

# Mirror, NMOS: the replicas in the input row drop through the corridor, row 1 rises
# to the channel; each ring of row 1 ties to the VSS bus
foreach {name gate drain} {MG VBN NG  MS VBS NS} {
    gate_drop $dev($name) $gate bottom
    band_drop $dev($name) drain $drain $abs($name)
}
foreach {name gate drain source} {
    MR IREF NR VSS  MN IREF NN VSS  MRC VBR IREF NR  MNC VBR NP NN  MSC VBR VBS NS
    MGC VBR VBN NG  MBR VBR VBR NBR  MBC VBC VBC NB  MSU IREF IREF VBR
} {
    gate_drop $dev($name) $gate top
    band_drop $dev($name) source $source [expr {[lindex [dict get $dev($name) source] 0] + 0.45}]
    band_drop $dev($name) drain $drain [expr {[lindex [dict get $dev($name) drain] 2] - 0.45}]
    drop VSS [expr {[dict get $dev($name) ring_left] + 0.3}] [dict get $dev($name) ring_top] m1
}

# Bias resistors: the mirror end of each down to its bus, the gate ends up to the taps
# over row 2 (R_C returns its top to its ring, VSS side)
foreach {name net} {RBG VBN RBS VBS RBC VBC RC NB RR NBR} {
    lassign [chain $bias($name) $res_y($name)] first last($name)
    drop $net [lindex $first 0] [expr {[lindex $first 3] + 0.3}] m1
    drop VSS [expr {$abs($name) + [ring $name left]}] [expr {$y_b + 0.6}] m1
}
foreach name {RC RR} {
    res_tie $last($name) [expr {$res_y($name) + [ring $name top]}]
}
foreach name {RBG RBS RBC} {
    set contact $last($name)
    up_to $contact $tap_y
    stack12 [lindex $contact 0] $tap_y
}

# Mirror, PMOS: right of the device block and its risers, over the channel's end.
# Sources rise to a VDD rail on top, drains and gates drop to the channel.
set block_right [tcl::mathfunc::max [lindex [dict get $dev(MCS) joiner] 2] \
    [expr {$seg_x(7) + 2.6}] [expr {$abs(DUMB) + 3.2}] $row1_end $row2_end]
set gcs_x [expr {$block_right + 2.0}]       ;# GCS's third-metal riser
set gcas_x [expr {$gcs_x + 1.5}]            ;# GCAS's fourth-metal riser
set vdd_x [expr {$gcas_x + 1.5}]            ;# VDD to the PMOS, second metal
set pfets {MPD MPC MPR MPS MPG}
set low [tcl::mathfunc::min {*}[lmap name $pfets {ring $name bottom}]]
set high [tcl::mathfunc::max {*}[lmap name $pfets {ring $name top}]]
set y_p [expr {$channel_top + 1.6 - $low}]
set x [expr {$vdd_x + 0.5}]
foreach name $pfets {
    set abs($name) [expr {$x + 1.4 - [ring $name left]}]
    set dev($name) [mos $name [cell_of $name] $abs($name) $y_p left]
    set x [expr {$abs($name) + [ring $name right] + 1.6}]
}
set pfet_end $x
set pvdd_y0 [expr {$y_p + $high - 0.1}]
set pvdd_y1 [expr {$y_p + $high + 1.3}]
rect m1 [expr {$vdd_x - 0.4}] $pvdd_y0 $pfet_end $pvdd_y1
rect m2 [expr {$vdd_x - 0.4}] [expr {$pvdd_y0 + 0.4}] $pfet_end $pvdd_y1
rect via1 [expr {$vdd_x + 0.6}] [expr {$pvdd_y0 + 0.6}] [expr {$pfet_end - 0.6}] [expr {$pvdd_y1 - 0.2}]
set vdd_mid [expr {($vdd_y0 + $vdd_y1) / 2}]
hwire m2 $vdd_mid [expr {$seg_x(7) + 1.0}] [expr {$vdd_x + 0.4}] 1.0
vwire m2 $vdd_x [expr {$vdd_mid - 0.5}] $pvdd_y1 0.8
foreach {name drain} {MPD NP  MPC VBC  MPR VBR  MPS VBS  MPG VBN} {
    vwire m1 [expr {[dict get $dev($name) ring_left] + 0.5}] \
        [expr {[dict get $dev($name) ring_top] - 0.1}] [expr {$pvdd_y0 + 0.2}] 0.8
    lassign [dict get $dev($name) source] x0 y0 x1 y1
    gate_drop $dev($name) NP bottom
    band_drop $dev($name) drain $drain [expr {$x1 - 0.45}]
    set x [expr {$x0 + 0.45}]
    via2 $x [expr {($y0 + $y1) / 2}] 0.3 [expr {$y1 - $y0 - 0.3}]
    vwire m3 $x [expr {($y0 + $y1) / 2}] [expr {$pvdd_y1 - 0.5}] 0.4
    stack12 $x [expr {$pvdd_y1 - 0.5}]
}

# The buses, each over the span of its drops; VSS's reaches the frame
foreach net $buses {
    if {$bus_span($net) eq {}} continue
    set x0 [expr {[tcl::mathfunc::min {*}$bus_span($net)] - 0.4}]
    set x1 [expr {[tcl::mathfunc::max {*}$bus_span($net)] + 0.4}]
    if {$net eq "VSS"} { set x0 [expr {$frame_left - 0.5}] }
    hwire m2 $bus_y($net) $x0 $x1 0.5
}
# MIM columns: C_c left of the block, C_CAS and C_G right of the PMOS, bottoms on
# cap_base (C_D beside the cascode row).  A column's top plates come out on fourth-metal
# stubs at both ends (as the generator draws them for more than one unit), its bottom
# plates on the strip along its right side and on the third-metal plate.
proc mim {name cell x {bottom ""}} {
    global info cap_base
    if {$bottom eq ""} { set bottom $cap_base }
    set i $info($cell)
    lassign [dict get $i extent] ex0 ey0 ex1 ey1
    set y [expr {$bottom - $ey0}]
    place $name $cell $x $y
    set tx [expr {$x + [dict get $i top_x]}]
    set ty [dict get $i top_y]
    vwire m4 $tx [expr {$y + $ty - 0.5}] [expr {$y + $ey1}] 0.52
    vwire m4 $tx [expr {$y + $ey0}] [expr {$y - $ty + 0.5}] 0.52
    return [dict create x $x y0 $bottom y1 [expr {$y + $ey1}] top_x $tx \
        bottom_x0 [expr {$x + [dict get $i bottom_x0]}] \
        bottom_x1 [expr {$x + [dict get $i bottom_x1]}] left [expr {$x + $ex0}] right [expr {$x + $ex1}]]
}

set x $cc_x
set cc_cols {}
foreach cell $columns(CC) {
    set cc [mim [string toupper [string range $cell 3 end]] $cell $x]
    if {$cc_cols ne {}} {
        # Bottom plates of neighbouring columns joined in third metal
        rect m3 [dict get [lindex $cc_cols end] right] [expr {$cap_base + 1.0}] \
            [dict get $cc left] [expr {$cap_base + 10.0}]
    }
    lappend cc_cols $cc
    set x [expr {$x + $cc_pitch}]
}
set x [expr {$pfet_end + 1.0 - [lindex [dict get $info([lindex $columns(CAS) 0]) extent] 0]}]
set caps {}
foreach name {CAS CG} {
    foreach cell $columns($name) {
        set col [mim [string toupper [string range $cell 3 end]] $cell $x]
        lappend caps $name $col
        set x [expr {[dict get $col right] + 2.0 - [lindex [dict get $info($cell) extent] 0]}]
    }
}

# C_D from DCG to VSS, left of the cascode row and clear of DCG's run beneath it.  Its
# lower stub meets the run; its plate drops to the cascode row's VSS rail.
set cell [lindex $columns(CD) 0]
lassign [dict get $info($cell) extent] ex0 ey0 ex1 ey1
set x [expr {$frame_left + 1.0 - $ex0}]
if {$x + $ex1 > $abs(DUMA) + [ring MCGC left] - 1.5} { error "C_D does not fit beside the cascode row" }
set cd [mim CD0 $cell $x [expr {$channel_y + 1.8}]]
set x [dict get $cd top_x]
hwire m2 $channel_y [expr {$x - 0.4}] $dcg_x 0.8
vwire m4 $x [expr {$channel_y - 0.3}] [expr {[dict get $cd y0] + 0.2}] 0.52
via3 $x $channel_y 0.4 0.4
via2 $x $channel_y 0.3 0.3
set x [expr {[dict get $cd left] + 0.4}]
set ring_b [dict get $dev(MCGC) ring_bottom]
vwire m3 $x $ring_b [expr {[dict get $cd y0] + 0.9}] 0.6
stack12 $x $ring_b
# IN: C_c's bottom plate straight across in fourth metal to M_CG's source band
lassign [dict get $dev(MCG) source] x0 y0 x1 y1
set in_y [expr {($y0 + $y1) / 2}]
rect m4 [dict get $cc bottom_x0] [expr {$in_y - 0.6}] [expr {$x1 - 0.3}] [expr {$in_y + 0.6}]
rect m4 [dict get $cc bottom_x0] [expr {min($in_y, [dict get $cc y1] - 1.0)}] \
    [dict get $cc bottom_x1] [expr {$in_y + 0.6}]
foreach f {0.15 0.5 0.85} {
    set x [expr {$x0 + 0.6 + $f * ($x1 - $x0 - 1.2)}]
    via2 $x $in_y 0.6 [expr {$y1 - $y0 - 0.3}]
    via3 $x $in_y 0.6 1.0
}
pin IN m4 [expr {[dict get $cc bottom_x1] + 0.2}] [expr {$in_y - 0.5}] \
    [expr {[dict get $cc bottom_x1] + 1.2}] [expr {$in_y + 0.5}]

# GCS: C_c's top plate, under the block in third metal, up the right side to M_CS's
# gate joiner; R_BS's top joins on the way.
foreach col $cc_cols {
    set x [dict get $col top_x]
    vwire m4 $x 0.6 [expr {$cap_base + 0.2}] 0.52
    via3 $x 1.0 0.4 0.4
}
hwire m3 1.0 [expr {[dict get [lindex $cc_cols 0] top_x] - 0.3}] [expr {$gcs_x + 0.4}] 0.8
vwire m3 $gcs_x 0.6 [expr {$y_in + 0.4}] 0.8
lassign [dict get $dev(MCS) joiner] x0 y0 x1 y1
hwire m3 $y_in [expr {($x0 + $x1) / 2 - 0.2}] [expr {$gcs_x + 0.4}] 0.8
via2 [expr {($x0 + $x1) / 2}] $y_in 0.3 0.6
hwire m3 $tap_y [expr {[lindex $last(RBS) 0] - 0.3}] [expr {$gcs_x + 0.4}] 0.6
pin GCS m3 [expr {$gcs_x - 0.4}] $y_b [expr {$gcs_x + 0.4}] [expr {$y_b + 1.0}]

# GCG: M_CG's gate joiner, a third-metal riser left of the block, R_BG's top, then
# fourth metal under everything to the C_G columns' lower stubs
lassign [dict get $dev(MCG) joiner] x0 y0 x1 y1
set jx [expr {($x0 + $x1) / 2}]
hwire m3 $y_in [expr {$gcg_x - 0.4}] [expr {$jx + 0.2}] 0.8
via2 $jx $y_in 0.3 0.6
vwire m3 $gcg_x 2.1 [expr {$y_in + 0.4}] 0.8
hwire m3 $tap_y [expr {$gcg_x - 0.4}] [expr {[lindex $last(RBG) 0] + 0.3}] 0.6
via3 $gcg_x 2.5 0.4 0.4
set last_x $gcg_x
foreach {name col} $caps {
    if {$name ne "CG"} continue
    set last_x [dict get $col top_x]
    vwire m4 $last_x 2.1 [expr {$cap_base + 0.2}] 0.52
}
hwire m4 2.5 [expr {$gcg_x - 0.4}] [expr {$last_x + 0.3}] 0.8
pin GCG m3 [expr {$gcg_x - 0.4}] $y_b [expr {$gcg_x + 0.4}] [expr {$y_b + 1.0}]

# GCAS: the cascode gate run, R_BC's top and C_CAS's upper stub, on a fourth-metal
# riser right of the block
# The run goes on in second metal past M_L's last gate pad, so that the third-metal stub
# keeps clear of X's riser at M_L's centre.
lassign [dict get $dev(ML) gate_bottom] x0 y0 x1 y1
rect m2 [expr {$x1 - 0.1}] $y0 [expr {$x1 + 1.0}] $y1
via2 [expr {$x1 + 0.6}] $gcas_y 0.3 0.28
hwire m3 $gcas_y [expr {$x1 + 0.4}] [expr {$gcas_x + 0.4}] 0.6
via3 $gcas_x $gcas_y 0.4 0.4
set x [lindex $last(RBC) 0]
via3 $x $tap_y 0.4 0.4
hwire m4 $tap_y [expr {$x - 0.3}] [expr {$gcas_x + 0.4}] 0.8
set gcas_top [expr {[dict get [lindex $caps 1] y1] + 1.5}]
vwire m4 $gcas_x [expr {$tap_y - 0.4}] [expr {$gcas_top + 0.4}] 0.8
foreach {name col} $caps {
    if {$name ne "CAS"} continue
    set x [dict get $col top_x]
    vwire m4 $x [expr {[dict get $col y1] - 0.2}] [expr {$gcas_top + 0.4}] 0.52
    hwire m4 $gcas_top [expr {$gcas_x - 0.4}] [expr {$x + 0.3}] 0.8
}
pin GCAS m4 [expr {$gcas_x - 0.4}] $gcas_y [expr {$gcas_x + 0.4}] [expr {$gcas_y + 1.0}]

# VSS: the third-metal bottom plates of C_CAS and C_G down to a rail beneath them, and
# a second-metal run under everything back to the frame
set left_end [expr {[dict get [lindex $caps 1] left] + 1.0}]
foreach {name col} $caps {
    rect m3 [expr {[dict get $col left] + 1.0}] 0.6 [expr {[dict get $col right] - 1.0}] \
        [expr {$cap_base + 0.9}]
    set right_end [expr {[dict get $col right] - 1.0}]
}
hwire m3 1.0 $left_end $right_end 0.8
via2 [expr {$left_end + 0.5}] 1.0 0.4 0.4
hwire m2 1.0 [expr {$frame_left - 0.5}] [expr {$left_end + 0.8}] 0.8

# Ports and the inner nets that the benches probe
set x [expr {$axis - 2.5 * $pitch}]
foreach net {OUTP OUTN BLD} {
    pin $net m2 [expr {$x - 0.6}] [expr {$lane_at($net) - 0.3}] $x [expr {$lane_at($net) + 0.3}]
}
pin VDD m2 [expr {$axis - 1.0}] $vdd_y0 [expr {$axis + 1.0}] $vdd_y1
pin VSS m2 [expr {$frame_left - 0.5}] $y_b [expr {$frame_left + 0.5}] [expr {$y_b + 1.0}]
foreach net {IREF VBN VBC VBS} {
    set x [tcl::mathfunc::min {*}$bus_span($net)]
    pin $net m2 $x [expr {$bus_y($net) - 0.2}] [expr {$x + 0.4}] [expr {$bus_y($net) + 0.2}]
}
pin X m3 [expr {$axis - 0.4}] [expr {$y_in + 5.0}] [expr {$axis + 0.4}] [expr {$y_in + 5.5}]
pin DCG m2 [expr {$dcg_x + 1.0}] [expr {$channel_y - 0.4}] [expr {$dcg_x + 2.0}] [expr {$channel_y + 0.4}]

save $top
gds write $top
quit -noprompt
