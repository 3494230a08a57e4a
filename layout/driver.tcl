# ==============================================================================
# driver.tcl  Layout of the resistive-feedback driver
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# driver array and its end dummies
set drv_w          5.0
set drv_l          0.15
set n_group_nf     20
set n_group_count  5

# current mirrors, with the dummies beside them
set mirror_l       0.5
set mirror_n_w     5.0
set mirror_p_w     45.0
set diode_p_w      15.0
set p_group_nf     14
set p_group_count  3

# sleep clamp
set clamp_w        1.0
set clamp_l        0.15

# feedback resistor: kit width name and the schematic's l
set rf_name        2p85
set rf_l           2.9

# MIM capacitors: unit side, unit count and rows
set cpr_side       20
set cpr_units      1
set cpr_rows       1
set cd_side        30
set cd_units       6
set cd_rows        2

# Magic keeps a res_high_po body 0.16 um shorter than l and holds that body
# to 0.35 um (P+ poly.1a), so l = 0.5 fails its rules and 0.51 is the least.
set res_l_min      0.51

# gate contact row of the generator, from the diffusion edge
set n_gate_row     0.275
set p_gate_row     0.32

# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------

set group_gap      1.5
set ring_clear     0.6
set ring_tap       0.5
set ring_metal     0.8
set well_margin    0.3
set res_clear      2.5
set row_gap        4.0
set column_gap     2.0
set cap_clear      3.0
set cap_gap        1.2
set riser_w        0.5
set vss_riser_w    2.0
set vdrv_riser_w   10.0

# sheet resistance (ohm/sq)
set rs_m2          0.125
set rs_m3          0.047
set rs_m4          0.047

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc tag {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

proc pin {name layer x y index} {
    tag $name $layer $x $y
    port make $index
}

proc snap_up {value} {
    return [expr {ceil($value * 200.0 - 1e-6) / 200.0}]
}

# Finger geometry as the generator tiles it: the gate is stretched to the
# minimum effective length of 0.185 um, then 0.145 um to each contact. Singles
# keep 0.96 um between the contacts of neighbours.
proc fet_geometry {w l} {
    set half_w   [expr {$w / 2.0}]
    set single_s [expr {$l / 2.0 + 0.145}]
    return [dict create \
        half_w       $half_w \
        pitch        [expr {2.0 * ([snap_up [expr {max($l, 0.185) / 2.0}]] + 0.145)}] \
        single_s     $single_s \
        single_pitch [expr {2.0 * $single_s + 0.96}] \
        band_top     [expr {$half_w - 0.4}]]
}

# Magic reads a via back from its GDS cuts, 0.32 um apart, and wants 0.03 um of
# met1 past that in one direction. On a 0.23 um source or drain strip this
# holds only for a length of n cuts and 0.1 um.
proc strip_via {length} {
    return [expr {floor(($length - 0.1) / 0.32 + 1e-6) * 0.32 + 0.1}]
}

# Widths of the kit's fixed-width res_high_po cells
proc res_width {name} {
    return [dict get {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} $name]
}

proc res_drawn {l} {
    global res_l_min
    if {$l < $res_l_min} {
        error "res_high_po l=$l is under the drawable $res_l_min um"
    }
    return $l
}

# contact area of one end, inside the generator's pad
proc res_end {x y w l side} {
    set a [expr {$l / 2.0 + 0.15}]
    set b [expr {$l / 2.0 + 1.85}]
    if {$side eq "bottom"} {
        return [list [expr {$x - $w / 2.0 + 0.06}] [expr {$y - $b}] [expr {$x + $w / 2.0 - 0.06}] [expr {$y - $a}]]
    }
    return [list [expr {$x - $w / 2.0 + 0.06}] [expr {$y + $a}] [expr {$x + $w / 2.0 - 0.06}] [expr {$y + $b}]]
}

proc via_stack {area from to} {
    lassign $area x0 y0 x1 y1
    set layers {m1 m2 m3 m4 m5}
    set vias   {via1 via2 via3 via4}
    for {set i $from} {$i < $to} {incr i} {
        set inset [expr {$i == 3 ? 0.15 : 0.05}]
        rect [lindex $layers [expr {$i + 1}]] $x0 $y0 $x1 $y1
        rect [lindex $vias $i] [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Resistance of a bus band of one height between two x, summing the layers
# present at each step. layers holds pairs of sheet resistance and x spans.
proc band_ohms {x0 x1 height layers} {
    set step  0.01
    set total 0.0
    for {set x [expr {min($x0, $x1) + $step / 2.0}]} {$x < max($x0, $x1)} {set x [expr {$x + $step}]} {
        set g 0.0
        foreach {rs spans} $layers {
            foreach {a b} $spans {
                if {$x >= $a && $x <= $b} {
                    set g [expr {$g + 1.0 / $rs}]
                }
            }
        }
        set total [expr {$total + $step / ($height * $g)}]
    }
    return $total
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

drc off
file delete -force driver.gds

proc draw_cell {cell device params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}

set nfet     sky130_fd_pr__nfet_01v8
set pfet     sky130_fd_pr__pfet_01v8
set drv      [list w $drv_w l $drv_l guard 0]
set mirror_n [list w $mirror_n_w l $mirror_l guard 0]
set mirror_p [list w $mirror_p_w l $mirror_l guard 0]
set diode_p  [list w $diode_p_w l $mirror_l guard 0]
draw_cell driver_ngroup  $nfet [concat $drv nf $n_group_nf]
draw_cell driver_ndummy  $nfet [concat $drv nf 1 topc 0 botc 1]
draw_cell driver_nsingle $nfet [concat $mirror_n nf 1 topc 1 botc 0]
draw_cell driver_nmdummy $nfet [concat $mirror_n nf 1 topc 0 botc 1]
draw_cell driver_pgroup  $pfet [concat $mirror_p nf $p_group_nf]
draw_cell driver_pdiode  $pfet [concat $diode_p nf 1 topc 0 botc 1]
draw_cell driver_pdummy  $pfet [concat $diode_p nf 1 topc 1 botc 0]
draw_cell driver_pclamp  $pfet [list w $clamp_w l $clamp_l guard 0 nf 1 topc 0 botc 1]

draw_cell driver_rf sky130_fd_pr__res_high_po_$rf_name [list l [res_drawn $rf_l] nx 1 guard 0]

set mim sky130_fd_pr__cap_mim_m3_1
draw_cell driver_cpr $mim [list w $cpr_side l $cpr_side]
draw_cell driver_cd  $mim [list w $cd_side l $cd_side]

load driver -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Array geometry
# ------------------------------------------------------------------------------

set n_fet     [fet_geometry $drv_w $drv_l]
set m_fet     [fet_geometry $mirror_n_w $mirror_l]
set p_fet     [fet_geometry $mirror_p_w $mirror_l]
set d_fet     [fet_geometry $diode_p_w $mirror_l]
set c_fet     [fet_geometry $clamp_w $clamp_l]
set side_in   0.315
set side_out  0.615
set ring_half [expr {$ring_metal / 2.0}]

foreach {nf count} [list $n_group_nf $n_group_count $p_group_nf $p_group_count] {
    if {$nf % 2} {
        error "nf=$nf must be even to keep sources at both ends of a group"
    }
    if {$count < 2} {
        error "group count $count must be at least 2, the singles sit between groups"
    }
}

# Rows in x: groups with the singles in a gap after the middle group, end
# dummies of the groups' own length optional. The ring clears the outermost
# diffusion or gate strap.
proc row_plan {x0 group nf count single singles end_dummies} {
    global group_gap side_out ring_clear ring_tap
    set span  [expr {$nf * [dict get $group pitch]}]
    set after [expr {$count / 2}]
    set step  [dict get $single single_pitch]
    set gap   [expr {($singles + 1) * $step}]
    set x $x0
    set groups {}
    for {set g 0} {$g < $count} {incr g} {
        if {$g == $after} {
            set x [expr {$x + $span + $gap}]
        } elseif {$g > 0} {
            set x [expr {$x + $span + $group_gap}]
        }
        lappend groups $x
    }
    set first [lindex $groups 0]
    set last  [expr {[lindex $groups end] + $span}]
    set gap_x [expr {[lindex $groups $after] - $gap}]
    set xs {}
    for {set k 1} {$k <= $singles} {incr k} {
        lappend xs [expr {$gap_x + $k * $step}]
    }
    if {$end_dummies} {
        set end_step [dict get $group single_pitch]
        set end_s    [dict get $group single_s]
        set ends [list [expr {$first - $end_step}] [expr {$last + $end_step}]]
        set inner_left  [expr {[lindex $ends 0] - $end_s - 0.145}]
        set inner_right [expr {[lindex $ends 1] + $end_s + 0.145}]
    } else {
        set ends {}
        set inner_left  [expr {$first - $side_out}]
        set inner_right [expr {$last + $side_out}]
    }
    return [dict create groups $groups span $span singles $xs ends $ends \
        first $first last $last \
        split_left  [expr {[lindex $groups [expr {$after - 1}]] + $span + $side_out}] \
        split_right [expr {[lindex $groups $after] - $side_out}] \
        bus_left    [expr {$first - $side_out}] \
        bus_right   [expr {$last + $side_out}] \
        ring_left   [expr {$inner_left - $ring_clear - $ring_tap / 2.0}] \
        ring_right  [expr {$inner_right + $ring_clear + $ring_tap / 2.0}]]
}

# Rows in y, from the gate contact row. A single finger with its gate contact
# at one end only is drawn off centre by half the difference of its poly ends,
# so single_dy moves it back into line.
proc row_heights {fet gate_row} {
    global ring_clear ring_tap
    set half_w   [dict get $fet half_w]
    set poly_out [expr {$half_w + $gate_row + 0.165}]
    set ring_y   [expr {$poly_out + $ring_clear + $ring_tap / 2.0}]
    return [dict create \
        pad_in   [expr {$half_w + $gate_row - 0.115}] \
        pad_top  [expr {$half_w + $gate_row + 0.115}] \
        pad_out  [expr {$half_w + $gate_row + 0.285}] \
        gate_top [expr {$half_w + $gate_row + 1.125}] \
        ring_y   $ring_y \
        ring_in  [expr {$ring_y - $ring_tap / 2.0}] \
        single_dy [snap_up [expr {($gate_row + 0.165 - 0.13) / 2.0}]]]
}

# Groups with their gate straps, via1 on the strap of the gate bus side, drains
# up and sources down
proc draw_groups {cell plan y0 heights fet gate_side} {
    global side_in side_out
    set pitch    [dict get $fet pitch]
    set band_top [dict get $fet band_top]
    set span [dict get $plan span]
    set nf   [expr {round($span / $pitch)}]
    set pad_in  [dict get $heights pad_in]
    set pad_out [dict get $heights pad_out]
    foreach x0 [dict get $plan groups] {
        place $cell [expr {$x0 + $span / 2.0}] $y0
        set xa [expr {$x0 - $side_out}]
        set xb [expr {$x0 + $span + $side_out}]

        rect m1 $xa [expr {$y0 + $pad_in}] $xb [expr {$y0 + $pad_out}]
        rect m1 $xa [expr {$y0 - $pad_out}] $xb [expr {$y0 - $pad_in}]
        rect m1 $xa [expr {$y0 - $pad_out}] [expr {$x0 - $side_in}] [expr {$y0 + $pad_out}]
        rect m1 [expr {$x0 + $span + $side_in}] [expr {$y0 - $pad_out}] $xb [expr {$y0 + $pad_out}]
        if {$gate_side > 0} {
            rect via1 [expr {$xa + 0.15}] [expr {$y0 + $pad_in + 0.07}] [expr {$xb - 0.15}] [expr {$y0 + $pad_out - 0.07}]
        } else {
            rect via1 [expr {$xa + 0.15}] [expr {$y0 - $pad_out + 0.07}] [expr {$xb - 0.15}] [expr {$y0 - $pad_in - 0.07}]
        }

        set via_h [strip_via [expr {$band_top - 0.4}]]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x0 + $k * $pitch}]
            if {$k % 2} {
                rect via1 [expr {$xs - 0.13}] [expr {$y0 + 0.3}] [expr {$xs + 0.13}] [expr {$y0 + 0.3 + $via_h}]
            } else {
                rect via1 [expr {$xs - 0.13}] [expr {$y0 - 0.3 - $via_h}] [expr {$xs + 0.13}] [expr {$y0 - 0.3}]
            }
        }
    }
}

# One side of a tap ring, along the line from x0 y0 to x1 y1
proc tap_line {tap contact x0 y0 x1 y1} {
    global ring_tap ring_half
    set t [expr {$ring_tap / 2.0}]
    rect $tap [expr {$x0 - $t}] [expr {$y0 - $t}] [expr {$x1 + $t}] [expr {$y1 + $t}]
    rect $contact [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect li [expr {$x0 - 0.165}] [expr {$y0 - 0.165}] [expr {$x1 + 0.165}] [expr {$y1 + 0.165}]
    rect mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect m1 [expr {$x0 - $ring_half}] [expr {$y0 - $ring_half}] [expr {$x1 + $ring_half}] [expr {$y1 + $ring_half}]
}

proc draw_ring {plan y0 heights tap contact} {
    set left   [dict get $plan ring_left]
    set right  [dict get $plan ring_right]
    set bottom [expr {$y0 - [dict get $heights ring_y]}]
    set top    [expr {$y0 + [dict get $heights ring_y]}]
    tap_line $tap $contact $left $bottom $right $bottom
    tap_line $tap $contact $left $top $right $top
    tap_line $tap $contact $left $bottom $left $top
    tap_line $tap $contact $right $bottom $right $top
}

# Dummy shorted by one m1 block over its strips and gate pad, out to the ring
# below (side 1) or above (side -1)
proc draw_dummy {cell fet x y0 dy ring_in side} {
    set single_s [dict get $fet single_s]
    set half_w   [dict get $fet half_w]
    place $cell $x [expr {$y0 - $side * $dy}]
    rect m1 [expr {$x - $single_s - 0.115}] [expr {$y0 - $side * $ring_in}] [expr {$x + $single_s + 0.115}] [expr {$y0 + $side * $half_w}]
}

# ------------------------------------------------------------------------------
# Driver array
# ------------------------------------------------------------------------------

# DUM xmr xmnr DUM in the gap at the mirror's length, DUM at both ends at
# the driver's. Both have the driver's width, so one set of heights serves.
set n_half_w   [dict get $n_fet half_w]
set n_band_top [dict get $n_fet band_top]
set n_plan     [row_plan 0.0 $n_fet $n_group_nf $n_group_count $m_fet 4 1]
set n_h        [row_heights $n_fet $n_gate_row]
set n_ring_y   [dict get $n_h ring_y]
set n_ring_in  [dict get $n_h ring_in]
set n_pad_in   [dict get $n_h pad_in]
set n_pad_top  [dict get $n_h pad_top]
set n_dy       [dict get $n_h single_dy]
lassign [dict get $n_plan singles] n_dum_left mr_x mnr_x n_dum_right

draw_groups driver_ngroup $n_plan 0.0 $n_h $n_fet 1
draw_ring $n_plan 0.0 $n_h psd psc

foreach x [dict get $n_plan ends] {
    draw_dummy driver_ndummy $n_fet $x 0.0 $n_dy $n_ring_in 1
}
foreach x [list $n_dum_left $n_dum_right] {
    draw_dummy driver_nmdummy $m_fet $x 0.0 $n_dy $n_ring_in 1
}

# xmr and xmnr, gates joined, sources to the ring
set m_single_s [dict get $m_fet single_s]
place driver_nsingle $mr_x $n_dy
place driver_nsingle $mnr_x $n_dy
set mr_drain  [expr {$mr_x + $m_single_s}]
set mnr_drain [expr {$mnr_x + $m_single_s}]
rect m1 [expr {$mr_x - 0.145}] $n_pad_in [expr {$mnr_x + 0.145}] $n_pad_top
rect m1 [expr {$mr_drain - 0.115}] [expr {$n_half_w - 0.1}] [expr {$mr_drain + 0.115}] $n_pad_top
foreach x [list $mr_x $mnr_x] {
    set xs [expr {$x - $m_single_s}]
    rect m1 [expr {$xs - 0.115}] -$n_ring_in [expr {$xs + 0.115}] 0
}

# ------------------------------------------------------------------------------
# Driver array buses
# ------------------------------------------------------------------------------

set n_bus_left    [dict get $n_plan bus_left]
set n_bus_right   [dict get $n_plan bus_right]
set n_split_left  [dict get $n_plan split_left]
set n_split_right [dict get $n_plan split_right]
set n_ring_left   [dict get $n_plan ring_left]
set n_ring_right  [dict get $n_plan ring_right]
set n_mid         [expr {($n_bus_left + $n_bus_right) / 2.0}]

# VSS on met2 and met3, down to the ring
set vss_bottom [expr {-$n_ring_y - $ring_half}]
foreach {x0 x1} [list [expr {$n_ring_left - $ring_half}] $n_split_left $n_split_right [expr {$n_ring_right + $ring_half}]] {
    rect m2 $x0 $vss_bottom $x1 -0.2
    rect via1 [expr {$x0 + 0.2}] [expr {-$n_ring_y - 0.13}] [expr {$x1 - 0.2}] [expr {-$n_ring_y + 0.13}]
    rect via2 [expr {$x0 + 0.1}] [expr {$vss_bottom + 0.1}] [expr {$x1 - 0.1}] -0.3
}
rect m3 [expr {$n_ring_left - $ring_half}] $vss_bottom [expr {$n_ring_right + $ring_half}] -0.2

# DRV on met2, met3 and met4. The met3 opens around the PREF riser and met4
# joins its halves. All three stay off the gate bus, whose overlap would add Cgd.
set pref_x     $mnr_drain
set pref_left  [expr {$pref_x - $riser_w / 2.0}]
set pref_right [expr {$pref_x + $riser_w / 2.0}]
set drv_m2 [list $n_bus_left $n_split_left $n_split_right $n_bus_right]
set drv_m3 [list $n_bus_left [expr {$pref_left - 0.5}] [expr {$pref_right + 0.5}] $n_bus_right]
foreach {x0 x1} $drv_m2 {
    rect m2 $x0 0.2 $x1 $n_band_top
    rect via2 [expr {$x0 + 0.1}] 0.3 [expr {$x1 - 0.1}] [expr {$n_band_top - 0.1}]
}
foreach {x0 x1} $drv_m3 {
    rect m3 $x0 0.2 $x1 $n_band_top
    rect via3 [expr {$x0 + 0.1}] 0.3 [expr {$x1 - 0.1}] [expr {$n_band_top - 0.1}]
}
rect m4 $n_bus_left 0.2 $n_bus_right $n_band_top

# IN gate bus
set n_gate_top [dict get $n_h gate_top]
rect m2 $n_bus_left $n_pad_in $n_bus_right $n_gate_top

# VBD: xmr drain down past the ring
set vbd_y [expr {$vss_bottom - 1.5}]
rect via1 [expr {$mr_drain - 0.13}] [expr {0.1 - $n_half_w}] [expr {$mr_drain + 0.13}] -0.3
rect m2 [expr {$mr_drain - 0.2}] [expr {$vbd_y - 0.4}] [expr {$mr_drain + 0.2}] -0.2
rect m2 [expr {$mr_drain - 0.6}] [expr {$vbd_y - 0.4}] [expr {$mr_drain + 0.6}] [expr {$vbd_y + 0.4}]

# PREF: xmnr drain up to met3
rect via1 [expr {$pref_x - 0.13}] 0.3 [expr {$pref_x + 0.13}] [expr {$n_band_top - 0.1}]
rect m2 $pref_left 0.2 $pref_right $n_band_top
rect via2 [expr {$pref_left + 0.05}] 0.3 [expr {$pref_right - 0.05}] [expr {$n_band_top - 0.1}]

# ------------------------------------------------------------------------------
# Feedback resistor
# ------------------------------------------------------------------------------

# IN bus brought up to its upper end, DRV band down to its lower end. The
# upper end is held one res_clear below the supply mirror's row, so a longer
# Rf reaches down past the VSS band instead of lifting the mirror.
set rf_drawn  [res_drawn $rf_l]
set rf_w      [res_width $rf_name]
set rf_x      [expr {$n_ring_left - $ring_half - $res_clear - $rf_w / 2.0}]
set rf_limit  [expr {$n_ring_y + $ring_half + $row_gap - $res_clear}]
set rf_y      [expr {min(0.2 + $rf_drawn / 2.0 + 1.85, $rf_limit - $rf_drawn / 2.0 - 2.1)}]
set rf_top_y  [expr {$rf_y + $rf_drawn / 2.0 + 2.1}]
place driver_rf $rf_x $rf_y

set rf_bottom [res_end $rf_x $rf_y $rf_w $rf_drawn bottom]
set rf_top    [res_end $rf_x $rf_y $rf_w $rf_drawn top]
via_stack $rf_bottom 0 2
rect m3 [lindex $rf_bottom 0] [lindex $rf_bottom 1] [lindex $rf_bottom 2] $n_band_top
rect m3 [lindex $rf_bottom 0] 0.2 $n_bus_left $n_band_top

lassign $rf_top x0 y0 x1 y1
rect m2 $x0 $n_pad_in $n_bus_left $n_gate_top
rect m2 $x0 $n_pad_in $x1 $y1
rect via1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]

# ------------------------------------------------------------------------------
# Supply mirror
# ------------------------------------------------------------------------------

# TAP DUM xmpr DUM TAP in the gap, no end dummies, centred over the driver
# array. The singles are a third of the groups' width and sit on the row's
# centre line, so their gate pads are joined down to the gate bus. The ring
# alone leaves the middle of the row more than 15 um from a tap (LU.3), so
# two n-tap columns stand beside the singles.
set p_band_top [dict get $p_fet band_top]
set p_h        [row_heights $p_fet $p_gate_row]
set p_ring_y   [dict get $p_h ring_y]
set p_plan     [row_plan 0.0 $p_fet $p_group_nf $p_group_count $d_fet 5 0]
set shift      [expr {($n_ring_left + $n_ring_right - [dict get $p_plan ring_left] - [dict get $p_plan ring_right]) / 2.0}]
set p_plan     [row_plan $shift $p_fet $p_group_nf $p_group_count $d_fet 5 0]
set d_half_w   [dict get $d_fet half_w]
set d_band_top [dict get $d_fet band_top]
set d_single_s [dict get $d_fet single_s]
set d_pad_in   [dict get [row_heights $d_fet $p_gate_row] pad_in]

set well_half [expr {$p_ring_y + $ring_tap / 2.0 + $well_margin}]
set p_y [expr {max($n_ring_y + $ring_half + $row_gap, $rf_top_y + $res_clear) + $well_half}]

set p_ring_in  [dict get $p_h ring_in]
set p_pad_in   [dict get $p_h pad_in]
set p_pad_out  [dict get $p_h pad_out]
set p_gate_top [dict get $p_h gate_top]
set p_dy       [dict get $p_h single_dy]
lassign [dict get $p_plan singles] p_tap_left p_dum_left mpr_x p_dum_right p_tap_right

draw_groups driver_pgroup $p_plan $p_y $p_h $p_fet -1
draw_ring $p_plan $p_y $p_h nsd nsc
foreach x [list $p_tap_left $p_tap_right] {
    tap_line nsd nsc $x [expr {$p_y - $p_ring_y}] $x [expr {$p_y + $p_ring_y}]
}

set p_ring_left  [dict get $p_plan ring_left]
set p_ring_right [dict get $p_plan ring_right]
set t [expr {$ring_tap / 2.0 + $well_margin}]
rect nwell [expr {$p_ring_left - $t}] [expr {$p_y - $well_half}] [expr {$p_ring_right + $t}] [expr {$p_y + $well_half}]

foreach x [list $p_dum_left $p_dum_right] {
    draw_dummy driver_pdummy $d_fet $x $p_y $p_dy $p_ring_in -1
}

# xmpr: gate pad and drain down to the gate bus, source to the VDD band. A
# met1 strip up to the ring would add source resistance to the diode alone.
place driver_pdiode $mpr_x [expr {$p_y - $p_dy}]
set mpr_drain  [expr {$mpr_x + $d_single_s}]
set mpr_source [expr {$mpr_x - $d_single_s}]
set via_h      [strip_via [expr {$d_band_top - 0.4}]]
rect m1 [expr {$mpr_x - 0.3}] [expr {$p_y - $p_pad_out}] [expr {$mpr_drain + 0.115}] [expr {$p_y - $d_pad_in}]
rect m1 [expr {$mpr_drain - 0.115}] [expr {$p_y - $d_pad_in}] [expr {$mpr_drain + 0.115}] [expr {$p_y - $d_half_w + 0.1}]
rect via1 [expr {$mpr_x - 0.2}] [expr {$p_y - $p_pad_out + 0.07}] [expr {$mpr_x + 0.2}] [expr {$p_y - $p_pad_in - 0.07}]
rect via1 [expr {$mpr_source - 0.13}] [expr {$p_y - 0.3 - $via_h}] [expr {$mpr_source + 0.13}] [expr {$p_y - 0.3}]

# ------------------------------------------------------------------------------
# Supply mirror buses
# ------------------------------------------------------------------------------

set p_bus_left  [dict get $p_plan bus_left]
set p_bus_right [dict get $p_plan bus_right]
set p_mid       [expr {($p_bus_left + $p_bus_right) / 2.0}]

# VDD on met2 to met4 over the sources, met2 on to both ring sides
set y0 [expr {$p_y - $p_band_top}]
set y1 [expr {$p_y - 0.2}]
rect m2 [expr {$p_ring_left - $ring_half}] $y0 [expr {$p_ring_right + $ring_half}] $y1
foreach x [list $p_ring_left $p_ring_right] {
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
}

# VDRV on met2 to met4 over the drains
set y2 [expr {$p_y + 0.2}]
set y3 [expr {$p_y + $p_band_top}]
rect m2 $p_bus_left $y2 $p_bus_right $y3

foreach {y0 y1} [list $y0 $y1 $y2 $y3] {
    rect via2 [expr {$p_bus_left + 0.1}] [expr {$y0 + 0.1}] [expr {$p_bus_right - 0.1}] [expr {$y1 - 0.1}]
    rect m3 $p_bus_left $y0 $p_bus_right $y1
    rect via3 [expr {$p_bus_left + 0.1}] [expr {$y0 + 0.1}] [expr {$p_bus_right - 0.1}] [expr {$y1 - 0.1}]
    rect m4 $p_bus_left $y0 $p_bus_right $y1
}

# PREF gate bus, out to a column left of the ring
set column_x   [expr {$p_ring_left - $ring_half - $column_gap - 1.0}]
rect m2 [expr {$column_x - 1.0}] [expr {$p_y - $p_gate_top}] $p_bus_right [expr {$p_y - $p_pad_in}]

# PREF riser from xmnr, on met3 over the IN bus and both rings
set riser_top [expr {$p_y - $p_pad_in}]
rect m3 $pref_left 0.2 $pref_right $riser_top
rect via2 [expr {$pref_left + 0.05}] [expr {$p_y - $p_gate_top + 0.1}] [expr {$pref_right - 0.05}] [expr {$riser_top - 0.1}]

# ------------------------------------------------------------------------------
# Sleep clamp
# ------------------------------------------------------------------------------

# xmpc between the PREF column and the ring, its diffusion under the gate bus.
# The n-well is widened to take it.
set clamp_s [dict get $c_fet single_s]
set clamp_x [expr {$p_ring_left - $ring_half - $column_gap / 2.0}]
set clamp_y [expr {$p_y - ($p_pad_in + $p_gate_top) / 2.0}]
set clamp_d [expr {$clamp_x - $clamp_s}]
set clamp_g [expr {$clamp_y - [dict get $c_fet half_w] - $p_gate_row}]
place driver_pclamp $clamp_x [expr {$clamp_y - $p_dy}]
rect nwell [expr {$clamp_x - 0.7}] [expr {$p_y - $well_half}] $p_ring_left [expr {$clamp_y + 1.0}]

# drain up to the gate bus, source to the ring
rect m1 [expr {$clamp_d - 0.7}] [expr {$clamp_y - 0.25}] [expr {$clamp_d + 0.115}] [expr {$clamp_y + 0.25}]
rect via1 [expr {$clamp_d - 0.6}] [expr {$clamp_y - 0.15}] [expr {$clamp_d - 0.3}] [expr {$clamp_y + 0.15}]
rect m1 [expr {$clamp_x + $clamp_s - 0.115}] [expr {$clamp_y - 0.25}] $p_ring_left [expr {$clamp_y + 0.25}]

# EN from the gate pad down between Rf and the driver ring to the bottom edge
set en_x [expr {$n_ring_left - $ring_half - $res_clear / 2.0}]
set en_y [expr {$p_y - $well_half - 1.0}]
rect m1 [expr {$clamp_x - 0.15}] [expr {$en_y - 0.15}] [expr {$clamp_x + 0.15}] $clamp_g
rect m1 [expr {$en_x - 0.15}] [expr {$en_y - 0.15}] [expr {$clamp_x + 0.15}] [expr {$en_y + 0.15}]
rect m1 [expr {$en_x - 0.15}] $vbd_y [expr {$en_x + 0.15}] [expr {$en_y + 0.15}]
rect m1 [expr {$en_x - 0.6}] [expr {$vbd_y - 0.4}] [expr {$en_x + 0.6}] [expr {$vbd_y + 0.4}]
rect m2 [expr {$en_x - 0.6}] [expr {$vbd_y - 0.4}] [expr {$en_x + 0.6}] [expr {$vbd_y + 0.4}]
rect via1 [expr {$en_x - 0.2}] [expr {$vbd_y - 0.2}] [expr {$en_x + 0.2}] [expr {$vbd_y + 0.2}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

set cap_y [expr {$p_y + $p_ring_y + $ring_half + $cap_clear}]

# Width of one array of units. The unit outline and the 1.2 um step are the
# generator's own.
proc cap_width {side units rows} {
    set cols [expr {($units + $rows - 1) / $rows}]
    return [expr {$cols * ($side + 1.86) + ($cols - 1) * 1.2}]
}

# Places one array of units and returns its met3 and met5 extent
proc cap_array {cell side units rows x0 y0} {
    set half_x [expr {$side / 2.0 + 0.93}]
    set half_y [expr {$side / 2.0 + 0.2}]
    set step_x [expr {2 * $half_x + 1.2}]
    set step_y [expr {2 * $half_y + 1.2}]
    set cols [expr {($units + $rows - 1) / $rows}]
    for {set n 0} {$n < $units} {incr n} {
        set cx [expr {$x0 + $half_x + ($n / $rows) * $step_x}]
        set cy [expr {$y0 + $half_y + ($n % $rows) * $step_y}]
        place $cell $cx $cy

        # top plate up to met5
        set c0 [expr {-$side / 2.0 - 0.73}]
        set c1 [expr {$side / 2.0 - 0.73}]
        set d  [expr {$side / 2.0}]
        rect via4 [expr {$cx + $c0 + 0.7}] [expr {$cy - $d + 0.7}] [expr {$cx + $c1 - 0.7}] [expr {$cy + $d - 0.7}]
    }
    set x1 [expr {$x0 + [cap_width $side $units $rows]}]
    set y1 [expr {$y0 + ($rows - 1) * $step_y + 2 * $half_y}]
    if {$units < $rows} {
        set y1 [expr {$y0 + ($units - 1) * $step_y + 2 * $half_y}]
    }

    # bottom plates joined across the gaps on met3
    for {set c 1} {$c < $cols} {incr c} {
        set gx [expr {$x0 + $c * $step_x}]
        rect m3 [expr {$gx - 1.3}] $y0 [expr {$gx + 0.1}] $y1
    }
    for {set r 1} {$r < $rows} {incr r} {
        set gy [expr {$y0 + $r * $step_y}]
        rect m3 $x0 [expr {$gy - 1.3}] $x1 [expr {$gy + 0.1}]
    }
    rect m5 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# xcd moves right, off xcpr, where the supply mirror is wider than both
# arrays, so the VSS riser beside the rings still lands under it.
set vss_x   [expr {max($n_ring_right, $p_ring_right) + $ring_half + $well_margin + 2.0 + $vss_riser_w / 2.0}]
set cpr_box [cap_array driver_cpr $cpr_side $cpr_units $cpr_rows [expr {$column_x - 2.0}] $cap_y]
set cd_x    [expr {max([lindex $cpr_box 2] + $cap_gap + 1.0, \
                       $vss_x + $vss_riser_w / 2.0 + 1.0 - [cap_width $cd_side $cd_units $cd_rows])}]
set cd_box  [cap_array driver_cd $cd_side $cd_units $cd_rows $cd_x $cap_y]

# ------------------------------------------------------------------------------
# Capacitor wiring
# ------------------------------------------------------------------------------

# PREF: column up to a via stack under xcpr, met5 into its top plate. The
# stack keeps 1.6 um below the bottom plate, which wants 1.2 um to unrelated
# met3 (capm.2b) and its MIM 1.34 um (capm.11).
set stack [list [expr {$column_x - 1.0}] [expr {$cap_y - 3.6}] [expr {$column_x + 1.0}] [expr {$cap_y - 1.6}]]
rect m2 [expr {$column_x - 1.0}] [expr {$p_y - $p_gate_top}] [expr {$column_x + 1.0}] [lindex $stack 3]
via_stack $stack 1 4
rect m5 [lindex $stack 0] [lindex $stack 1] [lindex $stack 2] [expr {$cap_y + 1.0}]

# VDD: top left ring corner up to the bottom plate of xcpr
set corner [list [expr {$p_ring_left - $ring_half}] [expr {$p_y + $p_ring_y - $ring_half}] \
    [expr {$p_ring_left + $ring_half}] [expr {$p_y + $p_ring_y + $ring_half}]]
via_stack $corner 0 2
rect m3 [lindex $corner 0] [lindex $corner 1] [lindex $corner 2] [expr {$cap_y + 1.0}]

# VDRV: met5 from the drain band into the top plates of xcd
set x0 [expr {[lindex $cd_box 0] + 1.0}]
set x1 [expr {$x0 + $vdrv_riser_w}]
if {$x1 > $p_bus_right - 1.0} {
    error "the VDRV riser misses the drain band"
}
rect via4 [expr {$x0 + 0.15}] [expr {$p_y + 0.35}] [expr {$x1 - 0.15}] [expr {$p_y + $p_band_top - 0.15}]
rect m5 $x0 [expr {$p_y + 0.2}] $x1 [expr {[lindex $cd_box 1] + 1.0}]

# VSS: source band out to the right and up to the bottom plates of xcd
if {$vss_x + $vss_riser_w / 2.0 > [lindex $cd_box 2] - 1.0} {
    error "the VSS riser misses xcd"
}
rect m3 [expr {$n_ring_right + $ring_half}] $vss_bottom [expr {$vss_x + $vss_riser_w / 2.0}] -0.2
rect m3 [expr {$vss_x - $vss_riser_w / 2.0}] $vss_bottom [expr {$vss_x + $vss_riser_w / 2.0}] [expr {[lindex $cd_box 1] + 1.0}]

# ------------------------------------------------------------------------------
# Bus resistance
# ------------------------------------------------------------------------------

# Capacitance-only extraction leaves these out, so they are printed here:
# from the farthest drain strip to the port label at the middle of each band,
# as if that strip carried the whole current.
set n_band_h [expr {$n_band_top - 0.2}]
set p_band_h [expr {$p_band_top - 0.2}]
set drv_layers [list $rs_m2 $drv_m2 $rs_m3 $drv_m3 $rs_m4 [list $n_bus_left $n_bus_right]]
set drv_ohms [expr {max([band_ohms [dict get $n_plan first] $n_mid $n_band_h $drv_layers], \
                        [band_ohms $n_mid [dict get $n_plan last] $n_band_h $drv_layers])}]
set p_span [list $p_bus_left $p_bus_right]
set vdrv_layers [list $rs_m2 $p_span $rs_m3 $p_span $rs_m4 $p_span]
set vdrv_ohms [expr {max([band_ohms [dict get $p_plan first] $p_mid $p_band_h $vdrv_layers], \
                         [band_ohms $p_mid [dict get $p_plan last] $p_band_h $vdrv_layers])}]
puts [format "driver: DRV bus %.3f ohm, VDRV bus %.3f ohm, farthest strip to port" $drv_ohms $vdrv_ohms]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin IN   m2 $n_mid [expr {($n_pad_in + $n_gate_top) / 2.0}] 1
pin DRV  m4 $n_mid [expr {($n_band_top + 0.2) / 2.0}] 2
pin VDRV m4 $p_mid [expr {$p_y + ($p_band_top + 0.2) / 2.0}] 3
pin VBD  m2 $mr_drain $vbd_y 4
pin EN   m2 $en_x $vbd_y 5
pin VDD  m4 $p_mid [expr {$p_y - ($p_band_top + 0.2) / 2.0}] 6
pin VSS  m3 $n_mid [expr {($vss_bottom - 0.2) / 2.0}] 7
tag PREF m2 $p_mid [expr {$p_y - ($p_pad_in + $p_gate_top) / 2.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write driver.gds
quit -noprompt
