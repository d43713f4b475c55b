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

# MIM top plate, contacted through metal4 strips and a bar along its top edge.
# Magic adds metal4-metal3 overlap capacitance even where the plate shields it,
# so the metal4 covers only the strips to keep that false load small.
proc mim_plate {x1 y1 x2 y2} {
    rect mimcap $x1 $y1 $x2 $y2
    set width [expr {$x2 - $x1}]
    set strips [expr {max(1, int(round($width / 16.0)))}]
    set pitch [expr {$width / $strips}]
    for {set k 0} {$k < $strips} {incr k} {
        set xc [expr {$x1 + ($k + 0.5) * $pitch}]
        rect mimcc [expr {$xc - 0.5}] [expr {$y1 + 0.5}] [expr {$xc + 0.5}] [expr {$y2 - 0.5}]
        rect m4 [expr {$xc - 0.6}] [expr {$y1 + 0.4}] [expr {$xc + 0.6}] [expr {$y2 - 0.4}]
    }
    rect m4 [expr {$x1 + 0.4}] [expr {$y2 - 1.6}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# DRC report, then GDS into build/layout
proc finish_cell {name} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$name: Magic DRC errors $errors"
    if {$errors > 0} { puts [drc listall why] }
    file mkdir build/layout
    gds write build/layout/$name.gds
    quit -noprompt
}
