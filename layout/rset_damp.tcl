# rset_damp: Rset string at 1.2 times rset_trim, with the damping triode pair,
# its gate divider and the 10 MOhm gate feed
source layout/draw.tcl
source layout/rset_string.tcl
start_cell rset_damp

set devices [read_netlist rset_damp]
set feed_length 0
foreach device $devices {
    lassign $device name nodes sizes
    switch -glob $name {
        Mn0   { set nfet [list [dict get $sizes W] [dict get $sizes L]] }
        Mp0   { set pfet [list [dict get $sizes W] [dict get $sizes L]] }
        Mtri0 { set triode [list [dict get $sizes W] [dict get $sizes L]] }
        Cga   { set cga [dict get $sizes W] }
        Cgb   { set cgb [dict get $sizes W] }
        Cff   { set lead [dict get $sizes W] }
        Rg*   { set feed_length [expr {$feed_length + [dict get $sizes L]}] }
        Ru0   { set unit_top [expr {[dict get $sizes L] + 4.16}] }
    }
}
lassign [draw_string $devices] taps height width

# odd taps switch below the string, even taps above it, and b leaves under the bottom row
set y_b -13.5
lassign [tap_switches $taps $height $width $nfet $pfet $y_b] xw xb y_vdd
lead_cap $lead $xb

# gate feed above the units: 101 segments, so that gt sits at the bottom left
# and ctrl at the top right. Their extra heads add 0.6% to 10 MOhm.
set segments 101
set segment [expr {round($feed_length / $segments / 0.005) * 0.005}]
set y_f [expr {$unit_top + 2.0}]
set f_top [expr {$y_f + $segment + 4.16}]
box values 0um ${y_f}um 0um ${y_f}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rg w 0.35 l $segment nx $segments guard 0 full_metal 1
for {set i 0} {$i < $segments - 1} {incr i} {
    set xa [expr {0.175 + $i * 0.83}]
    set xf [expr {$xa + 0.83}]
    if {$i % 2 == 0} {
        rect m1 [expr {$xa - 0.125}] [expr {$f_top - 1.5}] [expr {$xf + 0.125}] [expr {$f_top - 0.5}]
    } else {
        rect m1 [expr {$xa - 0.125}] [expr {$y_f + 0.5}] [expr {$xf + 0.125}] [expr {$y_f + 1.5}]
    }
}
set x_ctrl [expr {0.175 + ($segments - 1) * 0.83}]

# divider capacitors over the feed, Cgb (gt over vcm) then Cga (gt over a), with
# their top plates joined along the bottom bars
set y_c [expr {$y_f + 4.0}]
set cgb_x 1.5
set cga_x [expr {$cgb_x + $cgb + 4.0}]
rect m3 [expr {$cgb_x - 0.2}] [expr {$y_c - 0.2}] [expr {$cgb_x + $cgb + 0.2}] [expr {$y_c + $cgb + 0.2}]
mim_plate $cgb_x $y_c [expr {$cgb_x + $cgb}] [expr {$y_c + $cgb}] bottom
rect m3 [expr {$cga_x - 0.2}] [expr {$y_c - 0.2}] [expr {$cga_x + $cga + 0.2}] [expr {$y_c + $cga + 0.2}]
mim_plate $cga_x $y_c [expr {$cga_x + $cga}] [expr {$y_c + $cga}] bottom
rect m4 [expr {$cgb_x + $cgb - 1.0}] [expr {$y_c + 0.4}] [expr {$cga_x + 1.0}] [expr {$y_c + 1.6}]

# triode pair in its own p-well at vcm, left of the string: vcm tap, Mtri1, Mtri0
lassign $triode tw tl
set y_t 3.0
set xg0 [expr {-3.2 - 0.7 - $tl / 2.0}]
set xg1 [expr {$xg0 - $tl - 3.0}]
set x_tap [expr {$xg1 - $tl / 2.0 - 1.8}]
lassign [mos nfetlvt $xg1 $y_t $tw $tl up] xs1 - - gy xd1
lassign [mos nfetlvt $xg0 $y_t $tw $tl up] xs0 - - - xd0
set p_x1 [expr {$x_tap - 0.7}]
set p_x2 [expr {$xd0 + 0.9}]
set p_y1 0.6
set p_y2 [expr {$gy + 0.9}]
rect pwell $p_x1 $p_y1 $p_x2 $p_y2
rect dnwell [expr {$p_x1 - 1.1}] [expr {$p_y1 - 1.1}] [expr {$p_x2 + 1.1}] [expr {$p_y2 + 1.1}]
rect nwell [expr {$p_x1 - 1.55}] [expr {$p_y1 - 1.55}] [expr {$p_x2 + 1.55}] $p_y1
rect nwell [expr {$p_x1 - 1.55}] $p_y2 [expr {$p_x2 + 1.55}] [expr {$p_y2 + 1.55}]
rect nwell [expr {$p_x1 - 1.55}] $p_y1 $p_x1 $p_y2
rect nwell $p_x2 $p_y1 [expr {$p_x2 + 1.55}] $p_y2
tap n [expr {$p_x1 - 1.0}] [expr {$p_y1 - 1.0}] [expr {$p_x2 + 1.0}] [expr {$p_y1 - 0.5}]
tap p $x_tap [expr {$p_y1 + 0.4}] [expr {$x_tap + 0.5}] [expr {$p_y2 - 0.4}]

# a second tap between the pair keeps every drain within the latch-up reach
set x_mid [expr {($xg0 + $xg1) / 2.0}]
tap p [expr {$x_mid - 0.25}] [expr {$p_y1 + 0.4}] [expr {$x_mid + 0.25}] [expr {$p_y2 - 0.4}]

# tm between the pair, gates joined above it
rect m1 [expr {$xd1 - 0.15}] [expr {$y_t + 0.04}] [expr {$xs0 + 0.15}] [expr {$y_t + $tw - 0.04}]
rect m1 $xg1 [expr {$gy - 0.33}] $xg0 $gy

# a: Mtri0 to the string's entry, and up past Cgb to the bottom plate of Cga
lassign $string_pad(a) ax1 ay1 ax2 ay2
set x_a $xd0
set y_a 1.4
rect m1 [expr {$x_a - 0.15}] $y_a [expr {$x_a + 0.15}] [expr {$y_t + 0.1}]
via1 $x_a $y_a
via1 [expr {($ax1 + $ax2) / 2.0}] $y_a
rect m2 $x_a [expr {$y_a - 0.2}] [expr {($ax1 + $ax2) / 2.0}] [expr {$y_a + 0.2}]
set y_top_a [expr {$y_c + $cgb + 3.0}]
rect m2 [expr {$x_a - 0.25}] $y_a [expr {$x_a + 0.25}] $y_top_a
via2 $x_a $y_top_a
rect m3 $x_a [expr {$y_top_a - 0.25}] $cga_x [expr {$y_top_a + 0.25}]

# b: Mtri1 down to the line under the bottom switch row
set x_bt $xs1
rect m1 [expr {$x_bt - 0.15}] [expr {$y_t - 1.0}] [expr {$x_bt + 0.15}] [expr {$y_t + 0.1}]
via1 $x_bt [expr {$y_t - 1.0}]
rect m2 [expr {$x_bt - 0.25}] $y_b [expr {$x_bt + 0.25}] [expr {$y_t - 1.0}]
rect m2 $x_bt [expr {$y_b - 0.25}] $xb [expr {$y_b + 0.25}]

# gt: gates up to the feed's end and the top plates
set x_g $xg0
set y_g [expr {$y_f + 1.0}]
via1 $x_g [expr {$gy - 0.165}]
rect m2 [expr {$x_g - 0.25}] [expr {$gy - 0.165}] [expr {$x_g + 0.25}] $y_g
via1 $x_g $y_g
via2 $x_g $y_g
via3 $x_g $y_g
rect m1 $x_g [expr {$y_g - 0.5}] 0.3 [expr {$y_g + 0.5}]
rect m4 $x_g [expr {$y_g - 0.25}] [expr {$cgb_x + 2.0}] [expr {$y_g + 0.25}]
rect m4 [expr {$cgb_x + 1.0}] [expr {$y_g - 0.25}] [expr {$cgb_x + 2.0}] [expr {$y_c + 1.0}]

# vcm: the p-well tap up to the bottom plate of Cgb
set x_v [expr {$x_tap + 0.25}]
set y_v [expr {$p_y2 - 0.6}]
rect mcon [expr {$x_v - 0.085}] [expr {$y_v - 0.085}] [expr {$x_v + 0.085}] [expr {$y_v + 0.085}]
via1 $x_v $y_v
set y_cgb [expr {$y_c + $cgb / 2.0}]
rect m2 [expr {$x_v - 0.25}] $y_v [expr {$x_v + 0.25}] $y_cgb
via2 $x_v $y_cgb
rect m3 $x_v [expr {$y_cgb - 0.25}] $cgb_x [expr {$y_cgb + 0.25}]

# vdd of the p-well's ring on metal3 to the switch rows' strap
set x_r [expr {($xg0 + $xg1) / 2.0}]
set y_r [expr {$p_y1 - 0.75}]
rect mcon [expr {$x_r - 0.085}] [expr {$y_r - 0.085}] [expr {$x_r + 0.085}] [expr {$y_r + 0.085}]
via1 $x_r $y_r
via2 $x_r $y_r
via2 [expr {$xw + 0.6}] $y_vdd
rect m3 [expr {$x_r - 0.25}] $y_vdd [expr {$x_r + 0.25}] $y_r
rect m3 $x_r [expr {$y_vdd - 0.25}] [expr {$xw + 0.6}] [expr {$y_vdd + 0.25}]

# ports
pin a m1 $ax1 $ay1 $ax2 $ay2
pin ctrl m1 [expr {$x_ctrl - 0.125}] [expr {$f_top - 1.5}] [expr {$x_ctrl + 0.125}] [expr {$f_top - 0.5}]
pin vcm m2 [expr {$x_v - 0.25}] [expr {$y_v - 0.2}] [expr {$x_v + 0.25}] [expr {$y_v + 0.2}]
finish_cell rset_damp
