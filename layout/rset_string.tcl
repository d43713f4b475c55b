# tapped Rset string shared by rset_trim and rset_damp, sizes read from the schematic's netlist
global side_base side_sign

# instances of a subcircuit as name, nodes and a dict of W, L and nf
proc read_netlist {cell} {
    set text [string map {"\n+" " "} [read [set file [open build/netlist/$cell.spice]]]]
    close $file
    set devices {}
    foreach line [split $text "\n"] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set nodes {}
        set sizes {}
        foreach word $rest {
            if {[regexp {^(W|L|nf)=([0-9.]+)$} $word -> key value]} {
                dict set sizes $key $value
            } elseif {![string match *=* $word] && ![string match sky130_* $word]} {
                lappend nodes $word
            }
        }
        lappend devices [list $name $nodes $sizes]
    }
    return $devices
}

# Switch rows are drawn once for each side of the string. u runs away from the
# string, and side_base and side_sign turn it into y.
proc side {where base} {
    global side_base side_sign
    set side_base $base
    set side_sign [expr {$where eq "top" ? 1 : -1}]
}
proc srect {layer x1 u1 x2 u2} {
    global side_base side_sign
    set y1 [expr {$side_base + $side_sign * $u1}]
    set y2 [expr {$side_base + $side_sign * $u2}]
    rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}
proc sy {u} {
    global side_base side_sign
    return [expr {$side_base + $side_sign * $u}]
}

# Two gate fingers of width w around a shared middle contact at xc, the gate bar
# on the string side with its contact at the left. Returns the gate contact (x, y)
# and the x of both outer contacts.
proc finger_pair {kind xc u0 w l} {
    set diff [expr {$kind eq "nfetlvt" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "nfetlvt" ? "ndc" : "pdc"}]
    set middle 0.6
    set outer 0.5
    set half [expr {$middle / 2.0 + $l + $outer}]
    set u1 [expr {$u0 + $w}]
    srect $diff [expr {$xc - $half}] $u0 [expr {$xc + $half}] $u1
    foreach sign {-1 1} {
        set xg [expr {$xc + $sign * ($middle / 2.0 + $l / 2.0)}]
        srect $kind [expr {$xg - $l / 2.0}] $u0 [expr {$xg + $l / 2.0}] $u1
        srect poly [expr {$xg - $l / 2.0}] [expr {$u0 - 0.45}] [expr {$xg + $l / 2.0}] $u0
        srect poly [expr {$xg - $l / 2.0}] $u1 [expr {$xg + $l / 2.0}] [expr {$u1 + 0.13}]
    }

    # gate bar and its contact
    set xp [expr {$xc - $half - 0.45}]
    set ub [expr {$u0 - 0.3}]
    srect poly [expr {$xp - 0.165}] [expr {$ub - 0.15}] [expr {$xc + $middle / 2.0 + $l}] [expr {$ub + 0.15}]
    srect poly [expr {$xp - 0.165}] [expr {$ub - 0.165}] [expr {$xp + 0.165}] [expr {$ub + 0.165}]
    srect pc [expr {$xp - 0.085}] [expr {$ub - 0.085}] [expr {$xp + 0.085}] [expr {$ub + 0.085}]
    srect li [expr {$xp - 0.085}] [expr {$ub - 0.165}] [expr {$xp + 0.085}] [expr {$ub + 0.165}]
    srect mcon [expr {$xp - 0.085}] [expr {$ub - 0.085}] [expr {$xp + 0.085}] [expr {$ub + 0.085}]
    srect m1 [expr {$xp - 0.15}] [expr {$ub - 0.165}] [expr {$xp + 0.15}] [expr {$ub + 0.165}]

    # source and drain contacts
    set ends {}
    foreach x [list [expr {$xc - $half + 0.185}] $xc [expr {$xc + $half - 0.185}]] {
        srect $cont [expr {$x - 0.085}] [expr {$u0 + 0.1}] [expr {$x + 0.085}] [expr {$u1 - 0.1}]
        srect li [expr {$x - 0.085}] [expr {$u0 + 0.02}] [expr {$x + 0.085}] [expr {$u1 - 0.02}]
        srect mcon [expr {$x - 0.085}] [expr {$u0 + 0.1}] [expr {$x + 0.085}] [expr {$u1 - 0.1}]
        srect m1 [expr {$x - 0.15}] [expr {$u0 + 0.04}] [expr {$x + 0.15}] [expr {$u1 - 0.04}]
        if {$x != $xc} { lappend ends $x }
    }
    return [list $xp [sy $ub] {*}$ends]
}

# The string: units and steps side by side in one row, each the kit's PCell,
# joined top and bottom in turn, with a dummy of the neighbour's length at each end.
# Returns the taps (net, x, side and the y of its pad), the row height and width.
proc draw_string {devices} {
    global string_pad
    set resistors {}
    foreach device $devices {
        lassign $device name nodes sizes
        if {[regexp {^Ru?[0-9]+$} $name]} { lappend resistors $device }
    }
    set w [dict get [lindex $resistors 0 2] W]
    set pitch [expr {$w + 0.48}]
    set gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set count [llength $resistors]

    set row {}
    lappend row [list Dl [dict get [lindex $resistors 0 2] L] vss vss]
    foreach device $resistors {
        lassign $device name nodes sizes
        lappend row [list $name [dict get $sizes L] [lindex $nodes 1] [lindex $nodes 0]]
    }
    lappend row [list Dr [dict get [lindex $resistors end 2] L] vss vss]

    # PCells, and the metal1 pad at each end of every column
    set column 0
    set height 0
    foreach entry $row {
        lassign $entry name l
        set x [expr {$column * $pitch}]
        box values ${x}um 0um ${x}um 0um
        magic::gencell $gencell $name w $w l $l guard 0 full_metal 1
        set top [expr {$l + 4.16}]
        set pad($column,bottom) [list [expr {$x + 0.05}] 0.03 [expr {$x + $w - 0.05}] 2.135]
        set pad($column,top) [list [expr {$x + 0.05}] [expr {$top - 2.135}] [expr {$x + $w - 0.05}] [expr {$top - 0.03}]]
        set height [expr {max($height, $top)}]
        incr column
    }

    # series joins, the first unit entering at the bottom
    set taps {}
    for {set j 0} {$j < $count - 1} {incr j} {
        set end [expr {$j % 2 == 0 ? "top" : "bottom"}]
        lassign $pad([expr {$j + 1}],$end) xa ya1 - ya2
        lassign $pad([expr {$j + 2}],$end) - yb1 xb yb2
        # only where the two pads overlap, or the join counts as wide metal
        rect m1 $xa [expr {max($ya1, $yb1)}] $xb [expr {min($ya2, $yb2)}]
        set node [lindex $row [expr {$j + 1}] 3]
        if {[regexp {^t[0-9]+$} $node]} {
            lappend taps $node [expr {($xa + $xb) / 2.0}] $end [expr {$end eq "top" ? max($ya1, $yb1) : min($ya2, $yb2)}]
        }
    }
    set last [expr {$count % 2 == 0 ? "bottom" : "top"}]
    lassign $pad($count,$last) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0 + $pitch / 2.0}]
    rect m1 $x1 $y1 [expr {$x + 0.15}] $y2
    lappend taps [lindex $row $count 3] $x $last [expr {$last eq "top" ? $y1 : $y2}]
    set string_pad(a) $pad(1,bottom)

    # dummies shorted along their length, down to the substrate strip
    foreach column [list 0 [expr {$count + 1}]] {
        lassign $pad($column,bottom) x1 y1 x2
        lassign $pad($column,top) - - - y2
        set xm [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$xm - 0.3}] -1.0 [expr {$xm + 0.3}] $y2
        rect mcon [expr {$xm - 0.085}] -0.935 [expr {$xm + 0.085}] -0.765
    }
    return [list $taps $height [expr {($count + 2) * $pitch - 0.48}]]
}

# One row of tap switches on a side: substrate strip, NMOS, then PMOS in an n-well
# strip from xw with its tap. b leaves on metal2 along both device rows to the vertical at xb.
# Returns the y of the n-well tap, the substrate strip and the two b lines.
proc switch_row {where base taps nw lnw pw lpw x1 x2 xw xb} {
    side $where $base
    set columns {}
    foreach {tap x tap_side tap_y} $taps {
        if {$tap_side eq $where} { lappend columns $tap $x $tap_y }
    }
    set first [lindex $columns 1]
    set last [lindex $columns end-1]

    # rows across the side, in u
    set fn [expr {$nw / 2.0}]
    set fp [expr {$pw / 2.0}]
    set u_n 1.9
    set u_well [expr {$u_n + $fn + 0.6}]
    set u_p [expr {$u_well + 0.7}]
    set u_ntap [expr {$u_p + $fp + 0.45}]
    srect psd $x1 0.6 $x2 1.1
    srect psc [expr {$x1 + 0.13}] 0.73 [expr {$x2 - 0.13}] 0.97
    srect li $x1 0.6 $x2 1.1
    srect nwell [expr {$xw - 0.2}] $u_well [expr {$last + 2.0}] [expr {$u_ntap + 0.7}]
    srect nsd $xw $u_ntap [expr {$last + 1.8}] [expr {$u_ntap + 0.5}]
    srect nsc [expr {$xw + 0.13}] [expr {$u_ntap + 0.13}] [expr {$last + 1.67}] [expr {$u_ntap + 0.37}]
    srect li $xw $u_ntap [expr {$last + 1.8}] [expr {$u_ntap + 0.5}]

    set outer_n {}
    set outer_p {}
    foreach {tap x tap_y} $columns {
        set k [string range $tap 1 end]
        lassign [finger_pair nfetlvt $x $u_n $fn $lnw] xg yg bl br
        pin sel$k m1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        lappend outer_n $bl $br
        lassign [finger_pair pfetlvt $x $u_p $fp $lpw] xg yg bl br
        pin selb$k m1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        lappend outer_p $bl $br

        # tap to both middle contacts
        set y_end [sy [expr {$u_p + $fp / 2.0}]]
        rect m1 [expr {$x - 0.15}] [expr {min($tap_y, $y_end)}] [expr {$x + 0.15}] [expr {max($tap_y, $y_end)}]
    }

    # b along the middle of each device row
    set lines {}
    foreach u [list [expr {$u_n + $fn / 2.0}] [expr {$u_p + $fp / 2.0}]] outer [list $outer_n $outer_p] {
        foreach x $outer { via1 $x [sy $u] }
        srect m2 [expr {$first - 1.3}] [expr {$u - 0.25}] [expr {$xb + 0.25}] [expr {$u + 0.25}]
        lappend lines [sy $u]
    }
    return [list [sy [expr {$u_ntap + 0.25}]] [sy 0.85] {*}$lines]
}

# metal2 vertical from y1 to y2 at x, with a via down to metal1 and local
# interconnect at each end where asked
proc strap {x y1 y2 {ends {}}} {
    rect m2 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.2}]
    foreach y $ends {
        via1 $x $y
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Both switch rows, the vdd and vss straps at their left and b at their right,
# with the three ports. b runs down to y_b where the level below needs it.
# Returns the straps' x and the y of vdd at the bottom row.
proc tap_switches {taps height width nfet pfet {y_b ""}} {
    set xw [expr {[lindex $taps 1] - 4.5}]
    set xb [expr {[lindex $taps end-2] + 2.6}]
    set below [switch_row bottom 0 $taps {*}$nfet {*}$pfet 0 $width $xw $xb]
    set above [switch_row top $height $taps {*}$nfet {*}$pfet $xw $width $xw $xb]
    if {$y_b eq ""} { set y_b [lindex $below 3] }
    foreach {net x index} [list vdd [expr {$xw + 0.6}] 0 vss [expr {$xw + 1.6}] 1] {
        set y1 [lindex $below $index]
        set y2 [lindex $above $index]
        strap $x $y1 $y2 [list $y1 $y2]
        pin $net m2 [expr {$x - 0.25}] [expr {$y1 - 0.2}] [expr {$x + 0.25}] [expr {$y1 + 0.2}]
    }
    strap $xb $y_b [lindex $above 3]
    pin b m2 [expr {$xb - 0.25}] [expr {$y_b - 0.2}] [expr {$xb + 0.25}] [expr {$y_b + 0.2}]
    return [list $xw $xb [lindex $below 0]]
}

# Lead capacitor right of the b strap at xb. Its bottom plate faces the substrate, so it
# goes on a, the driven end, which reaches it on metal3 along the bottom pads. The top
# plate joins b at the strap on metal4.
proc lead_cap {size xb} {
    global string_pad
    lassign $string_pad(a) x1 - x2
    set xa [expr {($x1 + $x2) / 2.0}]
    set ya 1.4
    set xc [expr {$xb + 3.0}]
    set yc 0.9
    via1 $xa $ya
    via2 $xa $ya
    rect m3 $xa [expr {$ya - 0.25}] $xc [expr {$ya + 0.25}]
    rect m3 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + $size + 0.2}] [expr {$yc + $size + 0.2}]
    mim_plate $xc $yc [expr {$xc + $size}] [expr {$yc + $size}]
    set yb [expr {$yc + $size - 1.0}]
    via2 $xb $yb
    via3 $xb $yb
    rect m4 $xb [expr {$yb - 0.25}] [expr {$xc + 1.0}] [expr {$yb + 0.25}]
}
