# cint: four 35 x 35 um cap_mim_m3_1 units in a 2x2 array with a dummy ring
source layout/draw.tcl
start_cell cint

set unit 35.0
set gap 2.0
set ring 5.0
set span [expr {2*$ring + 4*$gap + 2*$unit}]

# shared bottom plate
rect m3 -1 -1 [expr {$span + 1}] [expr {$span + 1}]

# units and their top plates
set u0 [expr {$ring + $gap}]
set u1 [expr {$u0 + $unit + $gap}]
foreach x [list $u0 $u1] {
    foreach y [list $u0 $u1] {
        mim_plate $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    }
}

# top plate bars joined across the gaps
set bar0 [expr {$u0 + $unit - 1.6}]
set bar1 [expr {$u1 + $unit - 1.6}]
rect m4 [expr {$u0 + $unit - 1}] $bar0 [expr {$u1 + 1}] [expr {$bar0 + 1.2}]
rect m4 [expr {$u0 + $unit - 1}] $bar1 [expr {$u1 + 1}] [expr {$bar1 + 1.2}]
rect m4 [expr {$u1 - $gap + 0.4}] $bar0 [expr {$u1 - 0.4}] [expr {$bar1 + 1.2}]

# dummy ring, top plates tied down to the bottom plate
set far [expr {$span - $ring}]
set inner_lo [expr {$ring + $gap}]
set inner_hi [expr {$far - $gap}]
mim_plate 0 0 $ring $span
mim_plate $far 0 $span $span
mim_plate $inner_lo 0 $inner_hi $ring
mim_plate $inner_lo $far $inner_hi $span
rect m4 0 0 $ring $span
rect m4 $far 0 $span $span
rect m4 $inner_lo 0 $inner_hi $ring
rect m4 $inner_lo $far $inner_hi $span
rect m4 -0.9 -0.9 [expr {$span + 0.9}] 0
rect m4 -0.9 $span [expr {$span + 0.9}] [expr {$span + 0.9}]
rect m4 -0.9 -0.9 0 [expr {$span + 0.9}]
rect m4 $span -0.9 [expr {$span + 0.9}] [expr {$span + 0.9}]
rect via3 -0.8 -0.8 -0.4 [expr {$span + 0.8}]
rect via3 [expr {$span + 0.4}] -0.8 [expr {$span + 0.8}] [expr {$span + 0.8}]

# ports
pin top m4 [expr {$u1 - $gap + 0.4}] [expr {$u1 - $gap}] [expr {$u1 - 0.4}] $u1
pin bot m3 -1 -1 $span -0.9
finish_cell cint
