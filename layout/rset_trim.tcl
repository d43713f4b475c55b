# rset_trim: Rset string of 48 units and 15 steps, tap switches above and below
source layout/draw.tcl
source layout/rset_string.tcl
start_cell rset_trim

set devices [read_netlist rset_trim]
foreach device $devices {
    lassign $device name nodes sizes
    if {$name eq "Mn0"} { set nfet [list [dict get $sizes W] [dict get $sizes L]] }
    if {$name eq "Mp0"} { set pfet [list [dict get $sizes W] [dict get $sizes L]] }
    if {$name eq "Cff"} { set lead [dict get $sizes W] }
}
lassign [draw_string $devices] taps height width

# odd taps switch below the string, even taps above it
lassign [tap_switches $taps $height $width $nfet $pfet] - xb
lead_cap $lead $xb
lassign $string_pad(a) x1 y1 x2 y2
pin a m1 $x1 $y1 $x2 $y2
finish_cell rset_trim
