# RAJAH-BALUN core layout, drawn from the SKY130 device generators (Magic, batch).

# Device sizes: W in um over all fingers, L in um
set size(MCG)  {w 144  nf 24 l 0.18}
set size(MCGC) {w 32   nf 4  l 0.5}
set size(MCS)  {w 390  nf 65 l 0.18}
set size(ML)   {w 32   nf 4  l 0.5}
set size(MB)   {w 32   nf 4  l 0.5}
set size(MRC)  {w 2.67 nf 1  l 0.5}
set size(MR)   {w 12   nf 2  l 0.18}
set size(RLP1) {l 4.6}
set size(RLP2) {l 4.6}
set size(RLN1) {l 4.6}
set size(RLN2) {l 4.6}
set size(RLB1) {l 4.6}
set size(RLB2) {l 4.6}
set size(RBG)  {l 20}
set size(RBS)  {l 86}
set size(RBC)  {l 10}
set size(RM)   {l 7.6}
set size(RF)   {l 5}
set size(CC)   {w 55 l 55 m 2}
set size(CG)   {w 30 l 30 m 6}
set size(CAS)  {w 30 l 30 m 3}

# Drawing choices
set dummies      1   ;# dummy fingers at each end of a multi-finger device
set rbs_segments 4   ;# R_BS drawn as straight segments in series
set cap_rows     3   ;# MIM units stacked in one column (C_G, C_CAS)
set cc_rows      2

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
proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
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
    make $cell sky130_fd_pr__${type}fet_01v8 [list w [expr {double([dict get $spec w]) / $nf}] \
        l [dict get $spec l] nf [expr {$nf + 2 * $d}] guard 1 viagt 100 viagb 100]
    set columns [lsort -real -index 0 [lmap r [shapes $cell ${type}diffc] {
        list [centre_x $r] [lindex $r 1] [lindex $r 3]}]]
    set gates [lsort -real [lmap r [shapes $cell ${type}mos] {centre_x $r}]]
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
    make $cell $device [list l $length nx $segments]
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

foreach name {MCG MCS MR MCGC ML MB} {
    make_mos rb_[string tolower $name] n $size($name) $dummies
}
make_mos rb_mrc n $size(MRC) 0
foreach name {RLP1 RLP2 RLN1 RLN2 RLB1 RLB2} {
    make_res rb_[string tolower $name] sky130_fd_pr__res_high_po_2p85 [dict get $size($name) l] 1
}
make_res rb_rld sky130_fd_pr__res_high_po_2p85 [dict get $size(RLP1) l] 1
foreach name {RBG RBC RM RF} {
    make_res rb_[string tolower $name] sky130_fd_pr__res_high_po_0p35 [dict get $size($name) l] 1
}
make_res rb_rbs sky130_fd_pr__res_high_po_0p35 \
    [expr {double([dict get $size(RBS) l]) / $rbs_segments}] $rbs_segments
foreach {name rows} [list CC $cc_rows CG $cap_rows CAS $cap_rows] {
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
    for {set j 0} {$j <= $nf} {incr j} {
        set k [expr {min(max($j, $d), $nf - $d)}]
        set net [expr {($k - $d) % 2 ? "drain" : "source"}]
        lassign $band($net) bx0 by0 bx1 by1
        set cx [expr {$x + [lindex $columns $j 0]}]
        rect m1 [expr {$cx - 0.13}] [expr {$by0 - 0.06}] [expr {$cx + 0.13}] [expr {$by1 + 0.06}]
        rect via1 [expr {$cx - 0.13}] $by0 [expr {$cx + 0.13}] $by1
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
    rect li [expr {$x0 + 0.12}] $edge [expr {$x1 - 0.12}] $ring_y
}

# Floorplan

load $top

proc ring_width {cell} {
    global info
    expr {[dict get $info($cell) ring_right] - [dict get $info($cell) ring_left]}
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

# Input row: M_CS centred under M_B and M_L, the replica M_R and M_CG to its left
set rel(MCS) [expr {($rel(MB) + $rel(ML)) / 2.0}]
set rel(MR) [expr {$rel(MCS) + [dict get $info(rb_mcs) ring_left] - 1.2 \
                   - [dict get $info(rb_mr) ring_right]}]
set rel(MCG) [expr {$rel(MR) + [dict get $info(rb_mr) ring_left] - 2.2 \
                    - [dict get $info(rb_mcg) ring_right]}]

# Absolute placement.  Left to right: C_c's column, the device block (input row,
# cascode row, R_L array; bias network below, and room under it for the mirror), then
# C_CAS and C_G.  The bottom 4 um carry GCS, GCG and VSS under everything.
set cap_base 4.0
set mirror_room 30.0
lassign [dict get $info([lindex $columns(CC) 0]) extent] ex0 - ex1
set cc_x [expr {1.0 - $ex0}]
set cc_pitch [expr {$ex1 - $ex0 + 2.0}]
set gcg_x [expr {$cc_x + ([llength $columns(CC)] - 1) * $cc_pitch + $ex1 + 2.2}]   ;# GCG's riser
set frame_left [expr {$gcg_x + 1.7}]        ;# VSS frame, second metal
set axis [expr {$frame_left + 2.0 - $rel(MCG) - [dict get $info(rb_mcg) ring_left]}]

# Heights: the bias network's tallest resistor, the input row over it, a channel for
# DCG, the cascode row, five lanes, the R_L array
set y_b [expr {$cap_base + $mirror_room}]
set tallest 0.0
foreach cell {rb_rbg rb_rbs rb_rbc rb_rm rb_rf} {
    set tallest [expr {max($tallest, [dict get $info($cell) ring_top] - [dict get $info($cell) ring_bottom])}]
}
set y_in [expr {$y_b + $tallest + 2.3 - [dict get $info(rb_mcg) ring_bottom]}]
set y_cas [expr {$y_in + [dict get $info(rb_mcg) ring_top] + 1.93 - [dict get $info(rb_mcgc) ring_bottom]}]

foreach name {MCG MR MCS} {
    set dev($name) [mos $name rb_[string tolower $name] [expr {$axis + $rel($name)}] $y_in \
        [expr {$name eq "MCS" ? "right" : "left"}]]
}
foreach {name cell} $row {
    if {[string match DUM* $name]} {
        mos_dummy $name $cell [expr {$axis + $rel($name)}] $y_cas
    } else {
        set dev($name) [mos $name $cell [expr {$axis + $rel($name)}] $y_cas left]
    }
}

# R_L: two segments for each load in one common centroid, a dummy at each end.  The
# rings are not shared, so a segment of another length still abuts legally.  Bottoms are
# aligned, so the output stubs are equal.
set pattern {D P N B B N P D}
set count(P) 0; set count(N) 0; set count(B) 0
set pitch [expr {[ring_width rb_rlp1] + 0.77}]
set lane_w 0.8
set lane_pitch 1.2
set lane_y0 [expr {$y_cas + [dict get $info(rb_mcgc) ring_top] + 0.715}]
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
set channel_y [expr {([lindex [dict get $dev(MCG) gate_top] 3] + [lindex [dict get $dev(MCGC) gate_bottom] 1]) / 2}]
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
set ring_b [dict get $dev(MCG) ring_bottom]
lassign [dict get $dev(MCS) joiner] jx0
rect m1 [expr {$frame_left - 0.5}] [expr {$ring_b - 0.85}] $jx0 [expr {$ring_b + 0.115}]
via1 $frame_left [expr {$ring_b - 0.35}] 0.6 0.6
set ring_b [dict get $dev(MCGC) ring_bottom]
rect m1 [expr {$frame_left - 0.5}] [expr {$ring_b - 0.16}] [expr {$axis + $rel(DUMB) + 3.0}] \
    [expr {$ring_b + 0.16}]
via1 $frame_left $ring_b 0.6 0.26
set x [expr {$seg_x(0) + [dict get $info(rb_rld) ring_left]}]
set y [expr {([lindex $ring(0) 0] + [lindex $ring(0) 1]) / 2}]
mcon $x $y
rect m1 [expr {$frame_left - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]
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

# Sources of M_CS and M_R down to the input row's VSS rail
set rail_y [expr {[dict get $dev(MCS) ring_bottom] - 0.35}]
lassign [dict get $dev(MCS) source] x0 - x1
set drops {}
foreach f {0.1 0.3 0.5 0.7 0.9} { lappend drops MCS [expr {$x0 + $f * ($x1 - $x0)}] }
foreach {name x} [list {*}$drops MR [expr {[dict get $dev(MR) x] + 0.7}]] {
    lassign [dict get $dev($name) source] x0 y0 x1 y1
    via2 $x [expr {($y0 + $y1) / 2}] 0.6 [expr {$y1 - $y0 - 0.3}]
    vwire m3 $x [expr {($y0 + $y1) / 2}] $rail_y 0.6
    stack12 $x $rail_y
}

# Bias network under the input row: gate resistors, the mirror's resistors and cascode.
# Ring bottoms line up; VBN runs under them, VBC beside it, IREF over the shorter ones.
set bias_x(RBG) [expr {$frame_left + 3.0}]
set bias_x(RM)  [expr {$frame_left + 6.5}]
set bias_x(MRC) [expr {[dict get $dev(MR) x] + 1.2}]
set bias_x(RF)  [expr {$bias_x(MRC) + 5.0}]
set bias_x(RBC) [expr {$bias_x(RF) + 3.5}]
set bias_x(RBS) [expr {max($bias_x(RBC) + 5.0, [dict get $dev(MCS) ring_right] - 4.0)}]
foreach name {RBG RM RF RBC RBS} {
    set cell rb_[string tolower $name]
    set y [expr {$y_b - [dict get $info($cell) ring_bottom]}]
    set bias($name) [res $name $cell $bias_x($name) $y]
    set bias_lo($name) [lsort -real -index 1 [lmap e $bias($name) {
        if {[lindex $e 1] > $y} continue
        set e}]]
    set bias_hi($name) [lmap e $bias($name) {
        if {[lindex $e 1] < $y} continue
        set e}]
}
set vbn_y [expr {$y_b - 1.6}]
set vbc_y [expr {$y_b - 0.6}]

proc down_to {contact y} {
    lassign $contact ex ey x0 y0 x1 y1
    vwire m1 $ex [expr {$y0 + 0.3}] [expr {$y - 0.3}] 0.4
}
proc up_to {contact y} {
    lassign $contact ex ey x0 y0 x1 y1
    vwire m1 $ex [expr {$y1 - 0.3}] [expr {$y + 0.3}] 0.4
}

# VBN: R_BG, R_M and the first R_BS segment
set rbs_first [lindex [lsort -real -index 0 $bias_lo(RBS)] 0]
hwire m2 $vbn_y [expr {$bias_x(RBG) - 0.5}] [expr {[lindex $rbs_first 0] + 0.5}] 0.8
foreach contact [list [lindex $bias_lo(RBG) 0] [lindex $bias_lo(RM) 0] $rbs_first] {
    down_to $contact $vbn_y
    via1 [lindex $contact 0] $vbn_y 0.26 0.5
}

# VBC: R_F to R_BC
hwire m2 $vbc_y [expr {$bias_x(RF) - 0.5}] [expr {$bias_x(RBC) + 0.5}] 0.8
foreach name {RF RBC} {
    set contact [lindex $bias_lo($name) 0]
    down_to $contact $vbc_y
    via1 [lindex $contact 0] $vbc_y 0.26 0.5
}

# R_BS segments in series: tops of 0-1 and 2-3, bottoms of 1-2 joined in first metal
set segments [lsort -real -index 0 $bias_hi(RBS)]
set bottoms [lsort -real -index 0 $bias_lo(RBS)]
for {set k 0} {$k < $rbs_segments - 1} {incr k} {
    set pair [expr {$k % 2 ? $bottoms : $segments}]
    lassign [lindex $pair $k] ax ay
    lassign [lindex $pair [expr {$k + 1}]] bx by
    rect m1 [expr {$ax - 0.125}] [expr {$ay - 0.25}] [expr {$bx + 0.125}] [expr {$ay + 0.25}]
}

# IREF: R_M and R_F tops, M_RC's gate
set iref_y [expr {max([lindex $bias_hi(RM) 0 5], [lindex $bias_hi(RF) 0 5]) + 1.0}]
hwire m2 $iref_y [expr {$bias_x(RM) - 0.5}] [expr {$bias_x(RF) + 0.5}] 0.8
foreach name {RM RF} {
    set contact [lindex $bias_hi($name) 0]
    up_to $contact $iref_y
    via1 [lindex $contact 0] $iref_y 0.26 0.5
}

# M_RC: drain VBN, source NR, gate IREF
set y_mrc [expr {$y_b + 6.0}]
set dev(MRC) [mos MRC rb_mrc $bias_x(MRC) $y_mrc right]
lassign [dict get $dev(MRC) joiner] x0 y0 x1 y1
rect m2 $x0 $y1 $x1 [expr {$iref_y + 0.4}]
lassign [dict get $dev(MRC) drain] x0 y0 x1 y1
via2 $bias_x(MRC) [expr {($y0 + $y1) / 2}] 0.3 0.3
vwire m3 $bias_x(MRC) [expr {($y0 + $y1) / 2}] $vbn_y 0.4
via2 $bias_x(MRC) $vbn_y 0.3 0.3
lassign [dict get $dev(MRC) source] x0 y0 x1 y1
set nr_x [expr {$x0 - 0.9}]
rect m2 [expr {$nr_x - 0.3}] $y0 $x1 $y1
via2 $nr_x [expr {($y0 + $y1) / 2}] 0.3 0.3
lassign [dict get $dev(MR) drain] - ry0 - ry1
vwire m3 $nr_x [expr {($y0 + $y1) / 2}] [expr {($ry0 + $ry1) / 2}] 0.4
via2 $nr_x [expr {($ry0 + $ry1) / 2}] 0.3 0.3

# M_R's gate down to VBN
lassign [dict get $dev(MR) joiner] x0 y0 x1 y1
set x [expr {($x0 + $x1) / 2}]
via2 $x [expr {($y0 + $y1) / 2}] 0.3 0.6
vwire m3 $x [expr {($y0 + $y1) / 2}] $vbn_y 0.4
via2 $x $vbn_y 0.3 0.3


# MIM columns: C_c left of the block, C_CAS and C_G to its right, bottoms on cap_base.
# A column's top plates come out on fourth-metal stubs at both ends (as the generator
# draws them for more than one unit), its bottom plates on the strip along its right
# side and on the third-metal plate.
proc mim {name cell x} {
    global info cap_base
    set i $info($cell)
    lassign [dict get $i extent] ex0 ey0 ex1 ey1
    set y [expr {$cap_base - $ey0}]
    place $name $cell $x $y
    set tx [expr {$x + [dict get $i top_x]}]
    set ty [dict get $i top_y]
    vwire m4 $tx [expr {$y + $ty - 0.5}] [expr {$y + $ey1}] 0.52
    vwire m4 $tx [expr {$y + $ey0}] [expr {$y - $ty + 0.5}] 0.52
    return [dict create x $x y0 $cap_base y1 [expr {$y + $ey1}] top_x $tx \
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
set block_right [tcl::mathfunc::max [lindex [dict get $dev(MCS) joiner] 2] \
    [expr {$seg_x(7) + 2.6}] [expr {$axis + $rel(DUMB) + 3.2}] [expr {$bias_x(RBS) + 2.3}]]
set gcs_x [expr {$block_right + 2.6}]       ;# GCS's third-metal riser
set gcas_x [expr {$gcs_x + 1.5}]            ;# GCAS's fourth-metal riser
set frame_right [expr {$gcas_x + 1.4}]      ;# VSS, second metal
set x [expr {$frame_right + 1.6 - [lindex [dict get $info([lindex $columns(CAS) 0]) extent] 0]}]
set caps {}
foreach name {CAS CG} {
    foreach cell $columns($name) {
        set col [mim [string toupper [string range $cell 3 end]] $cell $x]
        lappend caps $name $col
        set x [expr {[dict get $col right] + 2.0 - [lindex [dict get $info($cell) extent] 0]}]
    }
}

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
# gate joiner; the last R_BS segment joins on the way.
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
set free_end [lindex [lsort -real -index 0 [expr {$rbs_segments % 2 ? $bias_hi(RBS) : $bias_lo(RBS)}]] end]
set tap_y [expr {$rbs_segments % 2 ? [lindex $free_end 5] + 0.8 : $vbn_y}]
if {$rbs_segments % 2} { up_to $free_end $tap_y } else { down_to $free_end $tap_y }
stack12 [lindex $free_end 0] $tap_y
hwire m3 $tap_y [expr {[lindex $free_end 0] - 0.3}] [expr {$gcs_x + 0.4}] 0.6
pin GCS m3 [expr {$gcs_x - 0.4}] $y_b [expr {$gcs_x + 0.4}] [expr {$y_b + 1.0}]

# GCG: M_CG's gate joiner, a third-metal riser left of the block, R_BG's top, then
# fourth metal under everything to the C_G columns' lower stubs
lassign [dict get $dev(MCG) joiner] x0 y0 x1 y1
set jx [expr {($x0 + $x1) / 2}]
hwire m3 $y_in [expr {$gcg_x - 0.4}] [expr {$jx + 0.2}] 0.8
via2 $jx $y_in 0.3 0.6
vwire m3 $gcg_x 2.1 [expr {$y_in + 0.4}] 0.8
set contact [lindex $bias_hi(RBG) 0]
set tap_y [expr {[lindex $contact 5] + 0.8}]
up_to $contact $tap_y
stack12 [lindex $contact 0] $tap_y
hwire m3 $tap_y [expr {$gcg_x - 0.4}] [expr {[lindex $contact 0] + 0.3}] 0.6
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
lassign [dict get $dev(ML) gate_bottom] x0 y0 x1 y1
via2 [expr {$x1 - 0.4}] $gcas_y 0.3 0.28
hwire m3 $gcas_y [expr {$x1 - 0.6}] [expr {$gcas_x + 0.4}] 0.6
via3 $gcas_x $gcas_y 0.4 0.4
set contact [lindex $bias_hi(RBC) 0]
set tap_y [expr {[lindex $contact 5] + 0.8}]
up_to $contact $tap_y
stack12 [lindex $contact 0] $tap_y
via3 [lindex $contact 0] $tap_y 0.4 0.4
hwire m4 $tap_y [expr {[lindex $contact 0] - 0.3}] [expr {$gcas_x + 0.4}] 0.8
set gcas_top [expr {[dict get [lindex $caps 1] y1] + 1.5}]
vwire m4 $gcas_x [expr {$tap_y - 0.4}] [expr {$gcas_top + 0.4}] 0.8
foreach {name col} $caps {
    if {$name ne "CAS"} continue
    set x [dict get $col top_x]
    vwire m4 $x [expr {[dict get $col y1] - 0.2}] [expr {$gcas_top + 0.4}] 0.52
    hwire m4 $gcas_top [expr {$gcas_x - 0.4}] [expr {$x + 0.3}] 0.8
}
pin GCAS m4 [expr {$gcas_x - 0.4}] $gcas_y [expr {$gcas_x + 0.4}] [expr {$gcas_y + 1.0}]

# VSS: a frame on the right, the input row's rail out to it, and the third-metal
# bottom plates of C_CAS and C_G down to a rail beneath them
vwire m2 $frame_right 0.6 [expr {$rail_y + 0.3}] 0.8
set ring_b [dict get $dev(MCS) ring_bottom]
rect m1 $jx0 [expr {$ring_b - 0.85}] [expr {$frame_right + 0.4}] [expr {$ring_b + 0.115}]
via1 $frame_right $rail_y 0.5 0.5
set right_end $frame_right
foreach {name col} $caps {
    rect m3 [expr {[dict get $col left] + 1.0}] 0.6 [expr {[dict get $col right] - 1.0}] \
        [expr {$cap_base + 0.9}]
    set right_end [expr {[dict get $col right] - 1.0}]
}
hwire m3 1.0 [expr {$frame_right - 0.4}] $right_end 0.8
via2 $frame_right 1.0 0.4 0.4
hwire m2 1.0 [expr {$frame_left - 0.5}] [expr {$frame_right + 0.4}] 0.8

# Ports and the inner nets that the benches probe
set x [expr {$axis - 2.5 * $pitch}]
foreach net {OUTP OUTN BLD} {
    pin $net m2 [expr {$x - 0.6}] [expr {$lane_at($net) - 0.3}] $x [expr {$lane_at($net) + 0.3}]
}
pin VDD m2 [expr {$axis - 1.0}] $vdd_y0 [expr {$axis + 1.0}] $vdd_y1
pin VSS m2 [expr {$frame_left - 0.5}] $y_b [expr {$frame_left + 0.5}] [expr {$y_b + 1.0}]
pin IREF m2 [expr {$bias_x(RM) + 1.0}] [expr {$iref_y - 0.4}] [expr {$bias_x(RM) + 2.0}] [expr {$iref_y + 0.4}]
pin VBN m2 [expr {$bias_x(RM) + 1.0}] [expr {$vbn_y - 0.4}] [expr {$bias_x(RM) + 2.0}] [expr {$vbn_y + 0.4}]
pin VBC m2 [expr {$bias_x(RF) + 1.0}] [expr {$vbc_y - 0.4}] [expr {$bias_x(RF) + 2.0}] [expr {$vbc_y + 0.4}]
pin X m3 [expr {$axis - 0.4}] [expr {$y_in + 5.0}] [expr {$axis + 0.4}] [expr {$y_in + 5.5}]
pin DCG m2 [expr {$dcg_x + 1.0}] [expr {$channel_y - 0.4}] [expr {$dcg_x + 2.0}] [expr {$channel_y + 0.4}]

save $top
gds write $top
quit -noprompt
