# csa_core layout

set out build/layout
file mkdir $out
load csa_core
units microns
snap internal

# Magic drops the first generated device of a session, so make and delete a spare one
box position 0um -100um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 spare w 1 l 1
select cell spare
delete

# basic shapes
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x y} {
    set h [dict get {via1 0.16 via2 0.2 via3 0.2 via4 0.75} $kind]
    set below [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $kind]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $kind]
    set m [expr {$kind eq "via4" ? 0.85 : $h}]
    rect $below [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    rect $above [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# routing channels
# Each row has a metal3 track for each of its nets just above it, reached by
# metal2 risers. Metal2 spines at the left edge join a net's tracks across rows.
set pitch 0.9
set base 0.0
set row_top 0.0
set risers {}
set channels {}

proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

proc channel {{extra {}}} {
    global risers channels row_top pitch base
    set nets {}
    foreach item $risers {
        set net [lindex $item 0]
        if {$net ni $nets} {lappend nets $net}
    }
    foreach net $extra {
        if {$net ni $nets} {lappend nets $net}
    }
    set tracks [dict create]
    set spans [dict create]
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$row_top + 1.2 + $index * $pitch}]
        incr index
    }
    foreach item $risers {
        lassign $item net x y
        set top [dict get $tracks $net]
        rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$top + 0.25}]
        via via2 $x $top
        widen spans $net $x
    }
    lappend channels [dict create tracks $tracks spans $spans]
    set risers {}
    set base [expr {$row_top + 1.2 + $index * $pitch + 1.5}]
    set row_top $base
}

proc widen {name net x} {
    upvar $name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# land a net on the top channel from above; returns the track height
proc land {net x} {
    global channels
    set last [lindex $channels end]
    set spans [dict get $last spans]
    widen spans $net $x
    dict set last spans $spans
    lset channels end $last
    return [dict get $last tracks $net]
}

# one kit MOS device with its guard ring, bottom-left at the cursor on the
# row base; nets are even stripes, gate, odd stripes, ring
set cursor 0.0
proc mos {name model w l nf nets} {
    global cursor base
    lassign $nets even gate odd ring
    box position [expr {$cursor + 0.265}]um [expr {$base + 0.265}]um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf viagt 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set top [expr {$cy + $w / 2.0}]
    set bottom [expr {$cy - $w / 2.0}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }

    # strap the gate contacts along the top
    set gx1 [expr {[lindex $stripes 0] + 0.165}]
    set gx2 [expr {[lindex $stripes end] - 0.165}]
    rect metal1 $gx1 [expr {$top + 0.16}] $gx2 [expr {$top + 0.39}]
    set gate_x [expr {([lindex $stripes end-1] + [lindex $stripes end]) / 2.0}]
    if {$nf == 1} {set gate_x $cx}
    rect metal1 [expr {$gate_x - 0.16}] [expr {$top + 0.16}] [expr {$gate_x + 0.16}] [expr {$top + 0.48}]
    via via1 $gate_x [expr {$top + 0.32}]
    riser $gate $gate_x [expr {$top + 0.32}]

    # source and drain
    if {$nf == 1} {
        foreach k {0 1} net [list $even $odd] {
            set x [lindex $stripes $k]
            via via1 $x [expr {$top - 0.16}]
            riser $net $x [expr {$top - 0.16}]
        }
    } else {
        set ya [expr {$bottom + 0.36}]
        set yb [expr {$top - 0.36}]
        set left [expr {$x1 - 0.6}]
        rect metal2 [expr {$left - 0.16}] [expr {$ya - 0.16}] [lindex $stripes end] [expr {$ya + 0.16}]
        rect metal2 [lindex $stripes 1] [expr {$yb - 0.16}] [lindex $stripes end] [expr {$yb + 0.16}]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2 == 0} {via via1 [lindex $stripes $k] $ya} else {via via1 [lindex $stripes $k] $yb}
        }
        riser $even $left $ya
        riser $odd [lindex $stripes 1] $yb
    }

    # ring to its supply, right of the device
    set ry [expr {$y2 - 0.265}]
    rect metal1 [expr {$x2 - 0.6}] [expr {$ry - 0.16}] [expr {$x2 + 0.7}] [expr {$ry + 0.16}]
    via via1 [expr {$x2 + 0.45}] $ry
    riser $ring [expr {$x2 + 0.45}] $ry
    advance $x2 $y2
}

# kit poly resistor without a ring, bottom-left at the cursor on the row
# base; a snake of nx segments has both ends at the bottom
proc resistor {name model w l nx a b} {
    global cursor base
    box position ${cursor}um ${base}um
    if {$nx > 1} {
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nx $nx snake 1 guard 0
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l guard 0
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$nx > 1} {
        set reach [expr {($nx - 1) / 2.0 * 0.83}]
        set y0 [expr {$cy - $l / 2.0}]
        foreach x [list [expr {$cx - $reach}] [expr {$cx + $reach}]] net [list $a $b] {
            rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y0 + 1.9}]
            rect metal1 [expr {$x - 0.16}] [expr {$y0 + 0.1}] [expr {$x + 0.16}] [expr {$y0 + 2.0}]
            via via1 $x [expr {$y0 + 1.0}]
            riser $net $x [expr {$y0 + 1.0}]
        }
    } else {
        set yt [expr {$cy + $l / 2.0 + 1.0}]
        set yb [expr {$cy - $l / 2.0 - 1.0}]
        foreach y [list $yt $yb] {
            rect metal1 [expr {$cx - 0.16}] [expr {$y - 0.5}] [expr {$cx + 0.16}] [expr {$y + 0.5}]
            via via1 $cx $y
        }
        riser $a $cx $yt
        rect metal2 [expr {$cx - 0.16}] [expr {$yb - 0.16}] [expr {$x2 + 0.8}] [expr {$yb + 0.16}]
        riser $b [expr {$x2 + 0.64}] [expr {$yb - 0.16}]
    }
    advance $x2 $y2
}

# MIM unit with its bottom-left at x, y; a unit's bottom plate also comes up to
# a metal4 strip on its right edge, so top plates are joined only vertically
# on metal4 and across columns on metal5
proc mim {name w x y} {
    box position ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    select cell $name
    return [box values]
}

proc advance {x y} {
    global cursor row_top
    set cursor [expr {$x + 2.0}]
    set row_top [expr {max($row_top, $y)}]
}

proc stack {x y} {
    via via3 $x $y
    via via4 $x $y
}

# floorplan
set spines {VSS VDD NB VCN PB D X IN CZ}
set origin [expr {2.0 + [llength $spines] * $pitch + 1.0}]
set unit 22.4
set px 26.3
set py 24.8
set array_x [expr {$origin + 14.0}]
set array_right [expr {$array_x + 7 * $px + $unit}]

# bias row
set cursor $origin
mos Mcnf nfet_01v8 20 20 2 {VSS NB VSS VSS}
mos Mccn nfet_01v8 20 20 1 {VSS VCN VSS VSS}
mos Mcpb pfet_01v8 20 20 1 {VDD PB VDD VDD}
resistor Rnf res_high_po_0p35 0.35 22.5 24 NB IB
mos Mib nfet_01v8 2 8 1 {IB IB VSS VSS}
mos Mn1 nfet_01v8 1 8 1 {PB IB VSS VSS}
mos Mnb nfet_01v8 4 8 1 {D NB VSS VSS}
mos Mpr pfet_01v8 10 4 1 {PB PB VDD VDD}
mos Mpr2 pfet_01v8 10 4 1 {VCN PB VDD VDD}
mos Mcb nfet_01v8 0.42 10 1 {VCN VCN VSS VSS}

# Miller capacitor, three units stacked right of the lower rows
set cc_x [expr {$array_right - 31.0}]
set below {}
foreach name {Cca Ccb Ccc} {
    set y [expr {$below eq {} ? 0.0 : $below + 1.2}]
    lassign [mim $name 30 $cc_x $y] bx1 by1 bx2 by2
    set ccx [expr {($bx1 + $bx2) / 2.0 - 1.0}]

    # join to the unit below: bottom plates on metal3, top plates on metal4
    if {$below ne {}} {
        rect metal3 [expr {$ccx - 1.0}] [expr {$below - 0.5}] [expr {$ccx + 1.0}] [expr {$by1 + 0.5}]
        rect metal4 [expr {$ccx - 1.0}] [expr {$below - 1.0}] [expr {$ccx + 1.0}] [expr {$by1 + 1.0}]
    }
    set below $by2
}
channel

# input, fold and X stage
set cursor $origin
mos Mf nfet_01v8 15 8 4 {F NB VSS VSS}
mos Mc nfet_01v8 5 1 2 {G VCN F VSS}
mos Min pfet_01v8 10 0.5 100 {VDD IN F VDD}
mos Mpd pfet_01v8_lvt 2 1 4 {G G VDD VDD}
mos Mp pfet_01v8_lvt 2 1 4 {D G VDD VDD}
mos Ms nfet_01v8 5 0.5 4 {X D VSS VSS}
resistor Rz res_high_po_1p41 1.41 16.9 1 CZ X
channel

# X pull-up and the VREF replica
set cursor $origin
mos Mpx pfet_01v8 10 4 10 {X PB VDD VDD}
mos Mr pfet_01v8 10.92 0.5 3 {VDD VR FR VDD}
mos Msra nfet_01v8 7 20 1 {FR NB SR VSS}
mos Msrb nfet_01v8 15 20 1 {SR NB VSS VSS}
mos Mcr nfet_01v8 0.42 1 1 {VR VCN FR VSS}
mos Mur pfet_01v8 0.42 6 1 {VR PB VDD VDD}
mos Mcvr nfet_01v8 20 10 1 {VSS VR VSS VSS}
channel

# resistor row under the array
set cursor [expr {$array_x - 2.0}]

# M1 and M2 in one common-centroid row: each unit is two series halves, M1's
# halves at places 2 and 11 of twelve, a dummy at each end
set row {
    {VSS VSS VSS} {X VFB N2a} {X VFB N1} {X VFB N2b} {X VFB N2c} {X VFB N2d} {X VFB N2e}
    {N2e VFB P} {N2d VFB P} {N2c VFB P} {N2b VFB P} {N1 VFB IN} {N2a VFB P} {VSS VSS VSS}
}
set place 0
foreach half $row {
    mos Mr$place nfet_01v8 0.42 8 1 [list {*}$half VSS]
    incr place
}
# Lift the top channel clear of the CZ tab on the top Miller unit.
set row_top [expr {max($row_top, $by2 + 2.0)}]
channel {X P IN VSS D CZ}

# pole-zero and feedback array: C1 in the middle of C2, dummy units around
set array_y [expr {$base + 1.5}]
set hx [expr {$unit / 2.0 + 0.93}]
set hy [expr {$unit / 2.0 + 0.2}]
set ht [expr {$unit / 2.0 - 0.6}]
set plates [dict create]
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set x [expr {$array_x + $c * $px}]
        set y [expr {$array_y + $r * $py}]
        lassign [mim unit_${r}_$c $unit $x $y] x1 y1 x2 y2
        set kind C2
        if {$r == 0 || $r == 5 || $c == 0 || $c == 7} {
            set kind dummy
        } elseif {$r in {2 3} && $c in {3 4}} {
            set kind C1
        }
        dict set plates $r,$c [list $kind [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
}

# join plates: bottoms of the active units on metal3, tops down each column on metal4
dict for {key value} $plates {
    lassign [split $key ,] r c
    lassign $value kind cx cy
    set right [expr {[dict exists $plates $r,[expr {$c + 1}]] ? [lindex [dict get $plates $r,[expr {$c + 1}]] 0] : ""}]
    set above [expr {[dict exists $plates [expr {$r + 1}],$c] ? [lindex [dict get $plates [expr {$r + 1}],$c] 0] : ""}]
    if {$kind eq "dummy"} {
        # short each dummy through its bottom-plate strip and ring them to VSS
        rect metal4 [expr {$cx + $unit / 2.0 - 1.6}] [expr {$cy - 1.0}] [expr {$cx + $unit / 2.0 + 0.7}] [expr {$cy + 1.0}]
        if {$right eq "dummy" && ($r == 0 || $r == 5)} {
            rect metal3 [expr {$cx + $hx - 0.5}] [expr {$cy - 1.0}] [expr {$cx + $px - $hx + 0.5}] [expr {$cy + 1.0}]
        }
        if {$above eq "dummy" && ($c == 0 || $c == 7)} {
            rect metal3 [expr {$cx - 1.0}] [expr {$cy + $hy - 0.5}] [expr {$cx + 1.0}] [expr {$cy + $py - $hy + 0.5}]
        }
        continue
    }
    if {$right ne "dummy"} {
        rect metal3 [expr {$cx + $hx - 0.5}] [expr {$cy - 1.0}] [expr {$cx + $px - $hx + 0.5}] [expr {$cy + 1.0}]
    }
    if {$above ne "dummy"} {
        rect metal3 [expr {$cx - 1.0}] [expr {$cy + $hy - 0.5}] [expr {$cx + 1.0}] [expr {$cy + $py - $hy + 0.5}]
    }
    if {$above eq $kind} {
        rect metal4 [expr {$cx - 1.0}] [expr {$cy + $ht}] [expr {$cx + 1.0}] [expr {$cy + $py - $ht}]
    }
}

# top plates across the columns on metal5: P at rows 1 and 4, IN at row 2
set left [expr {$array_x - 8.0}]
set right [expr {$array_x + 7 * $px + 6.0}]
foreach r {1 4 2} net {P P IN} {
    set cy [lindex [dict get $plates $r,1] 2]
    set xs {}
    for {set c 1} {$c < 7} {incr c} {
        lassign [dict get $plates $r,$c] kind cx
        if {($net eq "IN") == ($kind eq "C1")} {
            via via4 [expr {$cx - 2.0}] $cy
            lappend xs [expr {$cx - 2.0}]
        }
    }
    set x1 [expr {$net eq "IN" || $r == 1 ? $left : [lindex $xs 0]}]
    set x2 [expr {$net eq "P" ? $right : [lindex $xs end]}]
    rect metal5 $x1 [expr {$cy - 0.9}] [expr {$x2 + 0.9}] [expr {$cy + 0.9}]
    dict set landing $net$r [list $x1 $cy]
}
set row1 [lindex [dict get $plates 1,1] 2]
set row4 [lindex [dict get $plates 4,1] 2]
rect metal5 [expr {$right - 0.9}] [expr {$row1 - 0.9}] [expr {$right + 0.9}] [expr {$row4 + 0.9}]

# X leaves under the dummy column on metal2
set xcy [lindex [dict get $plates 1,1] 2]
set xcx [lindex [dict get $plates 1,1] 1]
via via2 [expr {$xcx + $px / 2.0}] [expr {$xcy + 0.5}]
rect metal2 [expr {$left - 0.2}] [expr {$xcy + 0.3}] [expr {$xcx + $px / 2.0 + 0.2}] [expr {$xcy + 0.7}]
dict set landing X [list $left [expr {$xcy + 0.5}]]

# array nets down to the top channel
foreach net {X P IN} key {X P1 IN2} offset {0.0 2.5 6.5} {
    lassign [dict get $landing $key] lx ly
    set sx [expr {$lx - $offset}]
    set ty [land $net $sx]
    if {$net eq "X"} {
        rect metal2 [expr {$sx - 0.2}] [expr {$ty - 0.2}] [expr {$sx + 0.2}] [expr {$ly + 0.2}]
        via via2 $sx $ty
    } else {
        rect metal5 [expr {$sx - 0.9}] [expr {$ty - 0.9}] [expr {$sx + 0.9}] [expr {$ly + 0.9}]
        rect metal5 [expr {$sx - 0.9}] [expr {$ly - 0.9}] $lx [expr {$ly + 0.9}]
        stack $sx $ty
    }
}

# dummy ring down to the VSS track
# Drop from a dummy beyond the end of the resistor row, where no riser runs.
lassign [dict get $plates 0,6] kind dcx dcy
set ty [land VSS $dcx]
rect metal3 [expr {$dcx - 1.0}] [expr {$array_y - 1.0}] [expr {$dcx + 1.0}] [expr {$array_y + 1.0}]
rect metal2 [expr {$dcx - 0.16}] [expr {$ty - 0.2}] [expr {$dcx + 0.16}] [expr {$array_y - 0.5}]
via via2 $dcx [expr {$array_y - 0.6}]
via via2 $dcx $ty

# Miller capacitor nets: CZ rises from the bottom plates, D from the top plate on metal5
set zx [expr {$ccx + 4.0}]
set ty [land CZ $zx]
rect metal3 [expr {$zx - 1.0}] [expr {$by2 - 1.0}] [expr {$zx + 1.0}] [expr {$by2 + 1.0}]
rect metal2 [expr {$zx - 0.16}] [expr {$by2 + 0.4}] [expr {$zx + 0.16}] [expr {$ty + 0.2}]
via via2 $zx [expr {$by2 + 0.5}]
via via2 $zx $ty
set dx [expr {$ccx - 4.0}]
set ty [land D $dx]
via via4 $dx [expr {$by2 - 4.0}]
rect metal5 [expr {$dx - 0.9}] [expr {$by2 - 4.9}] [expr {$dx + 0.9}] [expr {$ty + 0.9}]
stack $dx $ty

# spines, then the tracks, with the ports labelled at their left ends
set ports {VSS VDD IB IN P VFB VR}
set labelled {}
set index 0
foreach net $spines {
    set x [expr {2.0 + $index * $pitch}]
    set ys {}
    foreach channel $channels {
        if {[dict exists $channel tracks $net]} {lappend ys [dict get $channel tracks $net]}
    }
    rect metal2 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach y $ys {via via2 $x $y}
    set spine($net) $x
    incr index
}
foreach channel $channels {
    dict for {net ends} [dict get $channel spans] {
        lassign $ends low high
        if {[info exists spine($net)]} {set low $spine($net)}
        set y [dict get $channel tracks $net]
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
        if {$net in $ports && $net ni $labelled} {
            box [expr {$low - 0.2}]um [expr {$y - 0.2}]um [expr {$low + 0.2}]um [expr {$y + 0.2}]um
            label $net c metal3
            port make
            lappend labelled $net
        }
    }
}

# write the layout
select top cell
gds write $out/csa_core.gds
quit -noprompt
