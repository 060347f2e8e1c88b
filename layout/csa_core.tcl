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

# routing channel: one metal3 track for each net, risers on metal2
set channel 25.0
set pitch 0.9
set nets {VSS VDD IB NB PB VCN CR F G D X CZ IN P VFB N1 N2a N2b N2c N2d N2e}
set track [dict create]
set index 0
foreach net $nets {
    dict set track $net [expr {$channel + 1.0 + $index * $pitch}]
    incr index
}
set span [dict create]

proc riser {net x y} {
    global track span
    set top [dict get $track $net]
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$top + 0.25}]
    via via2 $x $top
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# one kit MOS device with its guard ring, bottom-left at x, 0; nets are
# even stripes, gate, odd stripes, ring
set cursor 2.0
proc mos {name model w l nf nets} {
    global cursor
    lassign $nets even gate odd ring
    box position [expr {$cursor + 0.265}]um 0.265um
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
    set cursor [expr {$x2 + 2.0}]
}

# kit poly resistor without a ring, bottom-left at x, 0; a snake of nx
# segments has both ends at the bottom
proc resistor {name model w l nx a b} {
    global cursor
    box position ${cursor}um 0um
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
    set cursor [expr {$x2 + 2.0}]
}

# MIM unit, bottom-left at x, y; returns the plate boxes
proc mim {name w x y {bconnect 0}} {
    box position ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w bconnect $bconnect
    select cell $name
    return [box values]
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

proc stack {x y} {
    via via3 $x $y
    via via4 $x $y
}

# bias, input, fold and X stage
mos Mcnf nfet_01v8 20 20 2 {VSS NB VSS VSS}
mos Mccn nfet_01v8 20 20 1 {VSS VCN VSS VSS}
mos Mcpb pfet_01v8 20 20 1 {VDD PB VDD VDD}
resistor Rnf res_high_po_0p35 0.35 22.5 24 NB IB
resistor Rcb res_high_po_0p35 0.35 20 6 CR VSS
mos Mib nfet_01v8 2 8 1 {IB IB VSS VSS}
mos Mn1 nfet_01v8 2 8 1 {PB IB VSS VSS}
mos Mnb nfet_01v8 4 8 1 {D NB VSS VSS}
mos Mpr pfet_01v8 4 4 1 {PB PB VDD VDD}
mos Mpr2 pfet_01v8 4 4 1 {VCN PB VDD VDD}
mos Mcb nfet_01v8 5 1 1 {VCN VCN CR VSS}
mos Mf nfet_01v8 11 8 4 {F NB VSS VSS}
mos Mc nfet_01v8 5 1 2 {G VCN F VSS}
mos Min pfet_01v8 10 0.5 100 {VDD IN F VDD}
mos Mpd pfet_01v8_lvt 4 2 1 {G G VDD VDD}
mos Mp pfet_01v8_lvt 4 2 1 {D G VDD VDD}
mos Ms nfet_01v8 5 0.5 4 {X D VSS VSS}
mos Mpx pfet_01v8 10 4 2 {X PB VDD VDD}
resistor Rz res_high_po_1p41 1.41 14.1 1 CZ X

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
set row_end $cursor

# Miller capacitor, two units stacked left of the row
set cc_x -40.0
lassign [mim Cca 30 $cc_x 20.0] ax1 ay1 ax2 ay2
lassign [mim Ccb 30 $cc_x [expr {$ay2 + 1.2}]] bx1 by1 bx2 by2
set ccx [expr {($ax1 + $ax2) / 2.0 - 1.0}]
rect metal3 [expr {$ccx - 1.0}] [expr {$ay2 - 0.5}] [expr {$ccx + 1.0}] [expr {$by1 + 0.5}]
rect metal4 [expr {$ccx - 1.0}] [expr {$ay2 - 1.0}] [expr {$ccx + 1.0}] [expr {$by1 + 1.0}]
set cc_right $ax2

# pole-zero and feedback array: C1 in the middle of C2, dummy units around
set unit 22.4
set array_x [expr {$row_end + 16.0}]
set px 26.3
set py 24.8
set hx [expr {$unit / 2.0 + 0.93}]
set hy [expr {$unit / 2.0 + 0.2}]
set ht [expr {$unit / 2.0 - 0.6}]
set plates [dict create]
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set x [expr {$array_x + $c * $px}]
        set y [expr {$r * $py}]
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

# landings of the array nets on their tracks
set spine [expr {$row_end + 2.0}]
foreach net {X P IN} key {X P1 IN2} layer {metal2 metal5 metal5} offset {0.0 5.0 1.0} {
    lassign [dict get $landing $key] lx ly
    set sx [expr {$spine + $offset}]
    set ty [dict get $track $net]
    if {$layer eq "metal2"} {
        rect metal2 [expr {$sx - 0.2}] [expr {min($ty, $ly) - 0.2}] [expr {$sx + 0.2}] [expr {max($ty, $ly) + 0.2}]
        rect metal2 [expr {$sx - 0.2}] [expr {$ly - 0.2}] $lx [expr {$ly + 0.2}]
        via via2 $sx $ty
    } else {
        rect metal5 [expr {$sx - 0.9}] [expr {min($ty, $ly) - 0.9}] [expr {$sx + 0.9}] [expr {max($ty, $ly) + 0.9}]
        rect metal5 [expr {$sx - 0.9}] [expr {$ly - 0.9}] $lx [expr {$ly + 0.9}]
        stack $sx $ty
    }
    lassign [dict get $span $net] low high
    dict set span $net [list $low $sx]
}

# dummy ring to the VSS track
lassign [dict get $span VSS] low high
dict set span VSS [list $low [expr {$array_x + 3.0}]]

# Miller capacitor nets: CZ runs into the bottom plates, D lands on the top plate from metal5
set dy [dict get $track D]
set dtop [expr {$ccx - 4.0}]
set dx [expr {$cc_right + 4.0}]
stack $dx $dy
via via4 $dtop $dy
rect metal5 [expr {$dtop - 0.9}] [expr {$dy - 0.9}] [expr {$dx + 0.9}] [expr {$dy + 0.9}]
lassign [dict get $span D] low high
dict set span D [list $dx $high]
lassign [dict get $span CZ] low high
dict set span CZ [list [expr {$cc_right - 2.0}] $high]

# tracks, with the ports labelled at their left ends
set ports {VSS VDD IB IN P VFB}
dict for {net ends} $span {
    lassign $ends low high
    set y [dict get $track $net]
    set start [expr {$net in $ports ? min($low, $cc_right + 8.0) : $low}]
    rect metal3 [expr {$start - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
    if {$net in $ports} {
        box [expr {$start}]um [expr {$y - 0.2}]um [expr {$start + 0.4}]um [expr {$y + 0.2}]um
        label $net c metal3
        port make
    }
}

# write the layout
select top cell
gds write $out/csa_core.gds
quit -noprompt
