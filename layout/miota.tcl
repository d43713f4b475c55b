# miota: multiple-input OTA, devices in two rows around a routing channel
source layout/draw.tcl
global verticals spacing track reach n_y0 p_y0 a_y0 b_y1
start_cell miota

# transistors in placement order: name kind w l drain gate source body row
# Rows: n and p are the plain NMOS and PMOS rows, pair sits in its own guard
# ring within the NMOS row, b1 to b6 are the floating bridge wells, and b7 is
# their replica, whose junction current the Mlk mirror returns to each of them.
# Each mirror output sits in a small vdd well (m1 to m7) beside its bridge well,
# so that the well nodes keep their short tracks.
set transistors {
    Minvn  nfet    0.42 0.15 porb  por     vss   vss  n
    Mnb    nfet    2    2    vb12  vb12    vss   vss  n
    Ms5    nfet    4    2    xs    vb12    vss   vss  n
    Ms1    nfet    4    1    ds1   sensefb xs    vss  n
    Ms2    nfet    4    1    ds2   vcm     xs    vss  n
    M1a    nfetlvt 8    2    d1    g1      x     vss  pair
    M2a    nfetlvt 8    2    d2    g2      x     vss  pair
    M2b    nfetlvt 8    2    d2    g2      x     vss  pair
    M1b    nfetlvt 8    2    d1    g1      x     vss  pair
    M5     nfet    0.5  8    x     d1      vss   vss  n
    M12    nfet    8    2    outr  g12     vss   vss  n
    M12s   nfet    2    2    sense g12s    vss   vss  n
    M13s   nfet    2    2    out   g12s    vss   vss  n
    Minvp  pfetlvt 0.42 0.35 porb  por     vdd   vdd  p
    Mb     pfetlvt 2    4    ib    ib      vdd   vdd  p
    M10    pfetlvt 2    4    d1    ib      vdd   vdd  p
    M11    pfetlvt 2    4    d2    ib      vdd   vdd  p
    Mb2    pfetlvt 1    4    vb12  ib      vdd   vdd  p
    Ms3    pfetlvt 8    2    ds1   ds1     vdd   vdd  p
    Ms4    pfetlvt 8    2    ds2   ds1     vdd   vdd  p
    M6s    pfetlvt 8    2    sense ds2     vdd   vdd  p
    M7s    pfetlvt 8    2    out   ds2     vdd   vdd  p
    M6     pfetlvt 1    1    outr  d2      vdd   vdd  p
    Mpr1a  pfetlvt 0.42 1    inp1  w1      w1    w1   b1
    Mpr1b  pfetlvt 0.42 1    g2    w1      w1    w1   b1
    Msw1   pfetlvt 0.42 0.5  inp1  porb    g2    w1   b1
    Mpr2a  pfetlvt 0.42 1    inp2  w2      w2    w2   b2
    Mpr2b  pfetlvt 0.42 1    g2    w2      w2    w2   b2
    Msw2   pfetlvt 0.42 0.5  inp2  porb    g2    w2   b2
    Mpr3a  pfetlvt 0.42 1    inn   w3      w3    w3   b3
    Mpr3b  pfetlvt 0.42 1    g1    w3      w3    w3   b3
    Msw3   pfetlvt 0.42 0.5  inn   porb    g1    w3   b3
    Mpr4a  pfetlvt 0.42 1    fb    w4      w4    w4   b4
    Mpr4b  pfetlvt 0.42 1    g1    w4      w4    w4   b4
    Msw4   pfetlvt 0.42 0.5  fb    porb    g1    w4   b4
    Mpr5a  pfetlvt 0.42 1    vb12  w5      w5    w5   b5
    Mpr5b  pfetlvt 0.42 1    g12   w5      w5    w5   b5
    Msw5   pfetlvt 0.42 0.5  vb12  porb    g12   w5   b5
    Mpr6a  pfetlvt 0.42 1    vb12  w6      w6    w6   b6
    Mpr6b  pfetlvt 0.42 1    g12s  w6      w6    w6   b6
    Msw6   pfetlvt 0.42 0.5  vb12  porb    g12s  w6   b6
    Mpr7a  pfetlvt 0.42 1    wr    wr      wr    wr   b7
    Mpr7b  pfetlvt 0.42 1    wr    wr      wr    wr   b7
    Msw7   pfetlvt 0.42 0.5  wr    porb    wr    wr   b7
    Mlk1   pfet    0.42 2    w1    wr      vdd   vdd  m1
    Mlk2   pfet    0.42 2    w2    wr      vdd   vdd  m2
    Mlk3   pfet    0.42 2    w3    wr      vdd   vdd  m3
    Mlk4   pfet    0.42 2    w4    wr      vdd   vdd  m4
    Mlk5   pfet    0.42 2    w5    wr      vdd   vdd  m5
    Mlk6   pfet    0.42 2    w6    wr      vdd   vdd  m6
    Mlkr   pfet    0.42 0.5  wr    porb    vdd   vdd  m7
    Mlk    pfet    0.42 2    wr    wr      vdd   vdd  m7
}

# res_high_po in the NMOS row, 0.35 um wide, split into an even number of
# segments so that both ends face the channel: name length segments ends
set resistors {
    Rz   100 12 d2  cz
    Rzs  100 12 ds2 czs
}

# MIMs: name size top bottom row. Row a is above the PMOS row, row b below the
# NMOS row. The input capacitors form D A B B A D, with 5 um dummies (size 0),
# between the gate attenuation capacitors Cat1 and Cat2 at even gaps.
# Each bridge well sits under its own pair of coupling capacitors, because the
# well node must swing at the mean of its ends and every fF on it moves the gate.
# For the same reason the well takes both top plates.
set mims {
    Cat1 19   g1    vcm   a
    D1   0    vss   vss   a
    Ci1  15.8 g2    inp1  a
    Ci3  15.8 g1    inn   a
    Ci4  15.8 g1    fb    a
    Ci2  15.8 g2    inp2  a
    D2   0    vss   vss   a
    Cat2 19   g2    vcm   a
    Cm1a 13   w1    inp1  a
    Cm1b 13   w1    g2    a
    Cm2a 13   w2    inp2  a
    Cm2b 13   w2    g2    a
    Cm3a 13   w3    inn   a
    Cm3b 13   w3    g1    a
    Cm4a 13   w4    fb    a
    Cm4b 13   w4    g1    a
    Cm5a 7    w5    vb12  a
    Cm5b 7    w5    g12   a
    Cm6a 7    w6    vb12  a
    Cm6b 7    w6    g12s  a
    Cab  10   g12   d2    b
    Cc   13   outr  cz    b
    Cas  10   g12s  ds2   b
    Ccs  10   sense czs   b
    Cco  10   out   czs   b
}

# channel tracks, bottom to top. The gates g1 and g2 lie between quiet bias
# tracks, away from each other and from the gain nodes d1 and d2.
set nets {
    vss sensefb xs ds1 ds2 czs sense out g12s x d1 d2 cz outr g12 porb por
    inp1 inp2 inn fb vb12 g1 ib g2 vcm w1 w2 w3 w4 w5 w6 wr vdd
}

# widest device of each row, and the tallest resistor
foreach {name kind w l d g s b row} $transistors {
    if {![info exists widest($row)] || $w > $widest($row)} { set widest($row) $w }
}
set res_height 0
foreach {name length segments plus minus} $resistors {
    set res_height [expr {max($res_height, $length / double($segments) + 4.16)}]
}

# rows and channel
set n_rail 0.0
set n_y0 1.3
set res_top [expr {$n_y0 + $res_height}]
set n_top [expr {max($n_y0 + max($widest(n), $widest(pair)) + 1.6, $res_top) + 1.0}]
set track_pitch 0.8
set k 0
foreach net $nets {
    set track($net) [expr {$n_top + 0.6 + $k * $track_pitch}]
    incr k
}
set p_base [expr {$n_top + 0.6 + $k * $track_pitch + 1.0}]
set p_y0 [expr {$p_base + 1.6}]
set p_rail [expr {$p_y0 + $widest(p) + 0.5}]
set a_y0 [expr {$p_rail + 4.0}]
set b_y1 -3.0

# Every terminal leaves on a straight vertical to its net's track. The list holds
# the verticals drawn so far, and a device moves right until none of its own
# would touch one of another net.
set verticals {}
set spacing(m1) 0.75
set spacing(m3) 1.2
set spacing(m4) 1.2
proc vertical_free {layer x y1 y2} {
    global verticals spacing
    set lo [expr {min($y1, $y2) - 0.6}]
    set hi [expr {max($y1, $y2) + 0.6}]
    foreach v $verticals {
        lassign $v vlayer vx vlo vhi
        if {$vlayer ne $layer} continue
        if {abs($vx - $x) < $spacing($layer) && $vhi > $lo && $vlo < $hi} { return 0 }
    }
    return 1
}
proc add_vertical {layer x y net} {
    global verticals track reach
    set ty $track($net)
    lappend verticals [list $layer $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    lappend reach($net) $x
    switch $layer {
        m1 {
            rect m1 [expr {$x - 0.15}] [expr {min($y, $ty)}] [expr {$x + 0.15}] [expr {max($y, $ty)}]
            via1 $x $ty
        }
        m3 {
            rect m3 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
            via2 $x $ty
        }
        m4 {
            lappend verticals [list m3 $x $ty $ty]
            rect m4 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
            via3 $x $ty
            via2 $x $ty
        }
    }
}
# an m4 vertical lands through a metal3 pad, which must be clear as well
proc fits {layer x y net} {
    global track
    if {![vertical_free $layer $x $y $track($net)]} { return 0 }
    if {$layer eq "m4" && ![vertical_free m3 $x $track($net) $track($net)]} { return 0 }
    return 1
}

# terminal x offsets from the gate centre
proc terminal_offsets {l} {
    global sd_ext
    set e [expr {$l / 2.0 + $sd_ext - 0.185}]
    return [list [expr {-$e}] 0 $e]
}

# one transistor at the first free place from x, returns the right edge
proc place_mos {x name kind w l d g s side} {
    global sd_ext n_y0 p_y0 track
    set y0 [expr {$side eq "up" ? $n_y0 : $p_y0}]
    set ends_y [expr {$side eq "up" ? $y0 + $w : $y0}]
    set xg [expr {$x + $l / 2.0 + $sd_ext}]
    while 1 {
        set ok 1
        foreach off [terminal_offsets $l] net [list $s $g $d] {
            if {![fits m1 [expr {$xg + $off}] $ends_y $net]} { set ok 0; break }
        }
        if {$ok} break
        set xg [expr {$xg + 0.1}]
    }
    lassign [mos $kind $xg $y0 $w $l $side] xs ys xgate yg xd yd
    add_vertical m1 $xs $ys $s
    add_vertical m1 $xgate $yg $g
    add_vertical m1 $xd $yd $d
    return [expr {$xg + $l / 2.0 + $sd_ext}]
}

# NMOS row
set x 1.5
set pair_x1 {}
foreach {name kind w l d g s b row} $transistors {
    if {$row ni {n pair}} continue
    if {$b ne "vss"} { error "$name: NMOS body must be vss" }
    if {$row eq "pair" && $pair_x1 eq ""} {
        set pair_x1 $x
        set x [expr {$x + 1.0}]
    }
    if {$row eq "n" && $pair_x1 ne "" && ![info exists pair_x2]} {
        set pair_x2 [expr {$x + 0.3}]
        set x [expr {$pair_x2 + 1.5}]
    }
    set x [expr {[place_mos $x $name $kind $w $l $d $g $s up] + 0.6}]
}

# guard ring of the input pair, its bottom side on the rail
set ring_top [expr {$n_y0 + $widest(pair) + 1.0}]
tap p $pair_x1 $n_rail [expr {$pair_x1 + 0.5}] [expr {$ring_top + 0.5}]
tap p [expr {$pair_x2 - 0.5}] $n_rail $pair_x2 [expr {$ring_top + 0.5}]
tap p $pair_x1 $ring_top $pair_x2 [expr {$ring_top + 0.5}]

# resistors, segments joined in series through metal1
set x [expr {$x + 1.5}]
foreach {name length segments plus minus} $resistors {
    set seg [expr {$length / double($segments)}]
    set seg [expr {round($seg / 0.005) * 0.005}]
    set height [expr {$seg + 4.16}]
    set pitch 0.83
    set ytop [expr {$n_y0 + $height}]
    set first [expr {$x + 0.175}]
    set last [expr {$x + 0.175 + ($segments - 1) * $pitch}]
    while {![fits m1 $first $ytop $plus] || ![fits m1 $last $ytop $minus]} {
        set x [expr {$x + 0.1}]
        set first [expr {$x + 0.175}]
        set last [expr {$x + 0.175 + ($segments - 1) * $pitch}]
    }
    box values ${x}um ${n_y0}um ${x}um ${n_y0}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $seg nx $segments guard 0 full_metal 1
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$x + 0.175 + $i * $pitch}]
        set xb [expr {$xa + $pitch}]
        if {$i % 2 == 0} {
            rect m1 [expr {$xa - 0.125}] [expr {$n_y0 + 0.5}] [expr {$xb + 0.125}] [expr {$n_y0 + 1.5}]
        } else {
            rect m1 [expr {$xa - 0.125}] [expr {$ytop - 1.5}] [expr {$xb + 0.125}] [expr {$ytop - 0.5}]
        }
    }
    add_vertical m1 $first [expr {$ytop - 0.1}] $plus
    add_vertical m1 $last [expr {$ytop - 0.1}] $minus
    set x [expr {$last + 0.175 + 2.0}]
}
set n_x2 $x

# substrate rail, tied to vss at its left end
tap p 0 $n_rail $n_x2 [expr {$n_rail + 0.5}]
rect mcon 0.165 0.165 0.335 0.335
rect m1 0.1 0.1 0.4 0.4
add_vertical m1 0.25 0.4 vss

# PMOS row, the main well first
set x 1.5
if {![fits m1 0.25 $p_rail vdd]} { error "vdd strap blocked" }
foreach {name kind w l d g s b row} $transistors {
    if {$row ne "p"} continue
    if {$b ne "vdd"} { error "$name: PMOS body in the main well must be vdd" }
    set x [expr {[place_mos $x $name $kind $w $l $d $g $s down] + 0.6}]
}
set main_x2 [expr {$x + 0.2}]
rect nwell -0.2 [expr {$p_y0 - 0.4}] $main_x2 [expr {$p_rail + 0.7}]
tap n 0 $p_rail [expr {$main_x2 - 0.2}] [expr {$p_rail + 0.5}]
rect mcon 0.165 [expr {$p_rail + 0.165}] 0.335 [expr {$p_rail + 0.335}]
rect m1 0.1 [expr {$p_rail + 0.1}] 0.4 [expr {$p_rail + 0.4}]
add_vertical m1 0.25 [expr {$p_rail + 0.1}] vdd

# MIM rows: plates face the channel with the metal4 bar, the bottom plate
# leaves on metal3 at the left and the top plate on metal4 at the right
proc place_mim {x name size top bottom row} {
    global a_y0 b_y1 mim_x
    set dummy [expr {$size == 0}]
    set w [expr {$dummy ? 5.0 : $size}]
    set h [expr {$dummy ? 15.8 : $size}]
    if {$row eq "a"} {
        set y1 $a_y0; set y2 [expr {$a_y0 + $h}]; set bar bottom
        set edge [expr {$y1 - 0.2}]; set bar_y [expr {$y1 + 1.0}]
    } else {
        set y2 $b_y1; set y1 [expr {$b_y1 - $h}]; set bar top
        set edge [expr {$y2 + 0.2}]; set bar_y [expr {$y2 - 1.0}]
    }
    while 1 {
        set xb [expr {$x + 0.3}]
        set xt [expr {$x + $w - 0.9}]
        if {[fits m3 $xb $edge $bottom] && ($dummy || [fits m4 $xt $bar_y $top])} break
        set x [expr {$x + 0.5}]
    }
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + $w + 0.2}] [expr {$y2 + 0.2}]
    mim_plate $x $y1 [expr {$x + $w}] $y2 $bar
    if {$dummy} {
        # dummy plates tied to their bottom plate, both on vss
        rect m4 $x $y1 [expr {$x + $w}] $y2
        set yv [expr {$row eq "a" ? $y2 + 0.6 : $y1 - 0.6}]
        rect m3 [expr {$x - 0.2}] [expr {$yv - 0.4}] [expr {$x + $w + 0.2}] [expr {$yv + 0.4}]
        rect m4 [expr {$x + 1.0}] [expr {min($yv - 0.25, $y1)}] [expr {$x + 4.0}] [expr {max($yv + 0.25, $y2)}]
        rect via3 [expr {$x + 1.1}] [expr {$yv - 0.16}] [expr {$x + 3.9}] [expr {$yv + 0.16}]
    } else {
        add_vertical m4 $xt $bar_y $top
    }
    add_vertical m3 $xb $edge $bottom
    puts "placed $name at x = $x"
    set mim_x($name) $x
    return [expr {$x + $w}]
}
proc place_mim_row {row} {
    global mims
    set x 1.0
    foreach {name size top bottom mrow} $mims {
        if {$mrow ne $row} continue
        set gap [expr {[regexp {^(Ci|Cat|D)} $name] ? 3.0 : 3.5}]
        set x [expr {[place_mim $x $name $size $top $bottom $row] + $gap}]
    }
}

# row a goes first, so that the input capacitors keep their even gaps, and the
# bridge wells then follow their capacitors
place_mim_row a
place_mim_row b

# a row of devices in a well of its own, ringed by an n-tap on node; returns the next x
proc ringed_well {x1 row node} {
    global transistors p_base p_y0
    while {![fits m1 [expr {$x1 + 0.25}] [expr {$p_base + 0.25}] $node]} { set x1 [expr {$x1 + 0.1}] }
    set x [expr {$x1 + 0.9}]
    set wmax 0
    foreach {name kind w l d g s b r} $transistors {
        if {$r ne $row} continue
        if {$b ne $node} { error "$name: body must be $node" }
        set x [expr {[place_mos $x $name $kind $w $l $d $g $s down] + 0.6}]
        set wmax [expr {max($wmax, $w)}]
    }
    set x2 [expr {$x + 0.3}]
    set top [expr {$p_y0 + $wmax + 0.4}]
    tap n $x1 $p_base $x2 [expr {$p_base + 0.5}]
    tap n $x1 $top $x2 [expr {$top + 0.5}]
    tap n $x1 $p_base [expr {$x1 + 0.5}] [expr {$top + 0.5}]
    tap n [expr {$x2 - 0.5}] $p_base $x2 [expr {$top + 0.5}]
    rect nwell [expr {$x1 - 0.2}] [expr {$p_base - 0.2}] [expr {$x2 + 0.2}] [expr {$top + 0.7}]
    set xt [expr {$x1 + 0.25}]
    set yt [expr {$p_base + 0.25}]
    rect mcon [expr {$xt - 0.085}] [expr {$yt - 0.085}] [expr {$xt + 0.085}] [expr {$yt + 0.085}]
    rect m1 [expr {$xt - 0.15}] [expr {$yt - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]
    add_vertical m1 $xt [expr {$yt - 0.15}] $node
    return [expr {$x2 + 1.7}]
}

# bridge wells under their capacitors, the replica drawn alike after them, and
# each with its mirror device beside it
set x [expr {$main_x2 + 1.5}]
foreach k {1 2 3 4 5 6 7} {
    set x1 [expr {$x + 0.2}]
    if {[info exists mim_x(Cm${k}a)]} { set x1 [expr {max($x1, $mim_x(Cm${k}a))}] }
    set x [ringed_well $x1 b$k [expr {$k == 7 ? "wr" : "w$k"}]]
    set x [ringed_well [expr {$x + 0.2}] m$k vdd]
}
set p_x2 $x

# channel tracks, and the ports on them
foreach net $nets {
    if {![info exists reach($net)]} { error "net $net has no terminal" }
    set xs [lsort -real $reach($net)]
    set y $track($net)
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
}
foreach port {vdd vss ib vcm por inp1 inp2 inn fb outr sense sensefb out w1 w2 w3 w4 w5 w6 wr} {
    set x0 [expr {[lindex [lsort -real $reach($port)] 0] - 0.3}]
    set y $track($port)
    pin $port m2 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.4}] [expr {$y + 0.2}]
}
finish_cell miota
