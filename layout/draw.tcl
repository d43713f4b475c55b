# drawing helpers shared by the cell scripts, coordinates in um
units internal
snap internal

proc start_cell {name} {
    cellname rename (UNNAMED) $name
    load $name
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# MIM top plate, contacted through metal4 strips and a bar along one edge.
# Magic adds metal4-metal3 overlap capacitance even where the plate shields it,
# so the metal4 covers only the strips to keep that false load small.
proc mim_plate {x1 y1 x2 y2 {bar top}} {
    rect mimcap $x1 $y1 $x2 $y2
    set width [expr {$x2 - $x1}]
    set strips [expr {max(1, int(round($width / 16.0)))}]
    set pitch [expr {$width / $strips}]
    for {set k 0} {$k < $strips} {incr k} {
        set xc [expr {$x1 + ($k + 0.5) * $pitch}]
        rect mimcc [expr {$xc - 0.5}] [expr {$y1 + 0.5}] [expr {$xc + 0.5}] [expr {$y2 - 0.5}]
        rect m4 [expr {$xc - 0.6}] [expr {$y1 + 0.4}] [expr {$xc + 0.6}] [expr {$y2 - 0.4}]
    }
    if {$bar eq "top"} {
        rect m4 [expr {$x1 + 0.4}] [expr {$y2 - 1.6}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    } else {
        rect m4 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y1 + 1.6}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# GDS into build/layout, then the DRC count. The GDS goes first because the
# DRC check switches the CIF output style, which then drops the RPM implant.
proc finish_cell {name} {
    file mkdir build/layout
    gds write build/layout/$name.gds
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$name: Magic DRC errors $errors"
    if {$errors > 0} { puts [drc listall why] }
    quit -noprompt
}

# Transistor with a vertical gate centred on xg, its channel from y0 to y0 + w.
# The source and drain contacts sit at the outer ends of wide diffusions, so that
# the gate pad and both contacts can leave side by side as vertical metal1.
# The gate pad is above the channel for side up, below it for side down.
# Returns the x and the end y of the source, gate and drain metal1.
global sd_ext
set sd_ext 0.7
proc mos {kind xg y0 w l side} {
    global sd_ext
    switch $kind {
        nfet    { set diff ndiff; set cont ndc }
        nfetlvt { set diff ndiff; set cont ndc }
        pfet    { set diff pdiff; set cont pdc }
        pfetlvt { set diff pdiff; set cont pdc }
    }
    set xl [expr {$xg - $l / 2.0}]
    set xr [expr {$xg + $l / 2.0}]
    set y1 [expr {$y0 + $w}]
    rect $diff [expr {$xl - $sd_ext}] $y0 [expr {$xr + $sd_ext}] $y1
    rect $kind $xl $y0 $xr $y1
    rect poly $xl [expr {$y0 - 0.13}] $xr $y0
    rect poly $xl $y1 $xr [expr {$y1 + 0.13}]

    # gate pad
    set half [expr {max($l / 2.0, 0.165)}]
    if {$side eq "up"} {
        rect poly $xl $y1 $xr [expr {$y1 + 0.3}]
        set py [expr {$y1 + 0.27}]
    } else {
        rect poly $xl [expr {$y0 - 0.3}] $xr $y0
        set py [expr {$y0 - 0.6}]
    }
    rect poly [expr {$xg - $half}] $py [expr {$xg + $half}] [expr {$py + 0.33}]
    rect pc [expr {$xg - 0.085}] [expr {$py + 0.08}] [expr {$xg + 0.085}] [expr {$py + 0.25}]
    rect li [expr {$xg - 0.085}] [expr {$py - 0.03}] [expr {$xg + 0.085}] [expr {$py + 0.36}]
    rect mcon [expr {$xg - 0.085}] [expr {$py + 0.08}] [expr {$xg + 0.085}] [expr {$py + 0.25}]
    rect m1 [expr {$xg - 0.15}] [expr {$py}] [expr {$xg + 0.15}] [expr {$py + 0.33}]
    set gy [expr {$side eq "up" ? $py + 0.33 : $py}]

    # source and drain contacts
    set ends {}
    foreach x [list [expr {$xl - $sd_ext + 0.185}] [expr {$xr + $sd_ext - 0.185}]] {
        rect $cont [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
        rect li [expr {$x - 0.085}] [expr {$y0 + 0.02}] [expr {$x + 0.085}] [expr {$y1 - 0.02}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
        rect m1 [expr {$x - 0.15}] [expr {$y0 + 0.04}] [expr {$x + 0.15}] [expr {$y1 - 0.04}]
        lappend ends $x
    }
    set ey [expr {$side eq "up" ? $y1 - 0.04 : $y0 + 0.04}]
    return [list [lindex $ends 0] $ey $xg $gy [lindex $ends 1] $ey]
}

# substrate or well tap strip with its contacts and local interconnect
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect li $x1 $y1 $x2 $y2
}

# vias centred on x y, with their landing pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
