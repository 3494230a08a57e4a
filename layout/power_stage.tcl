# ==============================================================================
# power_stage.tcl  Layout of the common-source power stage
# ==============================================================================

# Floor plan (x to the right, y up, um; the array is centred on x = 0):
#
#   drain bus D, upper band (met3 + met4)
#   p-tap ring (VSS), with met2 on this side ....................... top side
#   top gate strap GI (met1 + met2), fed through the four spines
#   fingers  DUM G1 | G2 | DUM REP REP DUM | G3 | G4 DUM,  y = 0 to 10,
#     the drain bus's lower band over y = 5.3 to 8.2
#   bottom gate strap GI, fed by a riser from each stopper unit
#   p-tap ring ................................................... bottom side
#   source bus VSS, met3 + met4, over the lower half of the fingers and below
#   Rg (VG above, GI below), centred
#   15 stopper units: GI bar over their upper pads, G bar under their lower
#   G (met2) and VG (met2) at the bottom edge
#
# Every group has its drain strips inside and sources at both ends; the
# dummies share the end strip of a group or of the replica. Each source strip
# has a via stack (met1-met2-met3) just under the split between the buses,
# each drain strip one just above it; elsewhere a strip keeps the generator's
# 0.23 um of met1, which couples less to its neighbours than a wider one.
#
# The gate wiring keeps clear of the drain. Both straps lie outside the
# generator's contact pads, away from the ends of the drain strips. The drain
# bus stays 2 um from the top strap and its pads, above and below, and its
# two bands meet only where the strap is parted: at both ends of the array
# and over the replica. The lower band crosses each spine in met4 alone, its
# met3 held 0.8 um off the spine. Magic's fringe capacitance still reaches
# the gate from several um away, so the ring's met2 is kept between the top
# strap and the upper band.

# ------------------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------------------

set fw      10.0    ;# finger width
set fl      0.5     ;# finger length
set groups  {21 20 4 20 21}   ;# fingers of each diffusion, left to right:
                              ;# DUM+G1, G2, DUM+REP+REP+DUM, G3, G4+DUM
set gap     1.6     ;# between two diffusions, room for a spine
set strap   0.8     ;# width of each gate strap
set ring_sp 0.6     ;# from the diffusion to the p-tap ring
set ring_w  0.6     ;# width of the ring
set split   5.0     ;# height of the line between the source and drain buses
set bus_sp  0.6     ;# between the two buses
set bus_w   9.7     ;# width of the source bus
set ubus_w  7.5     ;# width of the drain bus's upper band
set clear   2.0     ;# from the drain bus to the top strap and contacts
set side_cl 0.8     ;# from the drain bus to a spine or a strap end
set via_len 2.0     ;# via stack on each strip, beside the split
set gi_w    2.0     ;# width of each GI riser
set vg_w    0.6     ;# width of the VG line
set gbar_h  3.0     ;# height of the G bar
set n_stop  15      ;# stopper units, res_high_po_5p73
set stop_l  0.51    ;# their length (see below)
set rg_l    0.51    ;# Rg, res_high_po_2p85
# The generator draws a res_high_po body 0.16 um shorter than l, and Magic's
# rule P+poly.1a wants 0.35 um at least: l = 0.51 is the shortest clean unit,
# and the schematic must give the stopper units the same l.

# Geometry of the kit's generator for nfet_g5v0d10v5 w=10 l=0.5: finger pitch,
# strip width, first gate's centre from the diffusion's edge, gate contact row
# and poly end under the diffusion (the cell is placed by its poly's corner).
set pitch   0.79
set sdw     0.29
set g0      0.54
set pad_lo  -0.39
set pad_hi  -0.16
set poly_lo -0.44
# and for res_high_po: unit pitch, height at l=0.5, contact pads
set rpitch  6.21
set r_h     4.66
set pad_h   2.045
set pad_in  0.06

# Sheet (ohm/sq) and contact (ohm) resistances of the kit's Magic tech file,
# but poly at the 48 ohm/sq of the schematic's estimate (the file has 48.2)
set rs_poly 48.0
set rs_m12  [expr {0.125 / 2}]   ;# met1 under met2
set rs_m2   0.125
set rs_m4   0.047
set rs_m34  [expr {$rs_m4 / 2}]   ;# met3 under met4
set r_pc    152.0
set r_mcon  9.3

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc f {v} {return [format %.3f $v]}
proc rect {layers x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    foreach layer $layers {paint $layer}
}
# Two metals and the via between them, inset by 0.1 (Magic arrays the cuts)
proc stack {lo via hi x1 y1 x2 y2} {
    rect [list $lo $hi] $x1 $y1 $x2 $y2
    rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
# A generated device, its lower left corner at x y
proc place {device name x y args} {
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [f $x]um [f $y]um
    select clear
}
proc label_at {name layer x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
}

# Role of each strip (S source or VSS, D drain, R replica drain) and of each
# finger (G power device, R replica, X dummy), diffusion by diffusion
proc roles {index nf} {
    set strips {}; set fingers {}
    for {set j 0} {$j <= $nf} {incr j} {
        switch $index {
            0       {lappend strips [expr {$j % 2 || $j == 0 ? "S" : "D"}]}
            2       {lappend strips [expr {$j == 2 ? "R" : "S"}]}
            4       {lappend strips [expr {$j % 2 == 0 || $j == $nf ? "S" : "D"}]}
            default {lappend strips [expr {$j % 2 ? "D" : "S"}]}
        }
    }
    for {set k 0} {$k < $nf} {incr k} {
        switch $index {
            0       {lappend fingers [expr {$k == 0 ? "X" : "G"}]}
            2       {lappend fingers [expr {$k == 0 || $k == 3 ? "X" : "R"}]}
            4       {lappend fingers [expr {$k == $nf - 1 ? "X" : "G"}]}
            default {lappend fingers G}
        }
    }
    return [list $strips $fingers]
}

file delete -force power_stage.gds
load power_stage
snap internal
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Transistors, strips and their via stacks
# ------------------------------------------------------------------------------

set total [expr {4 * $gap}]
foreach nf $groups {set total [expr {$total + $nf * $pitch + $sdw}]}
set x0 [expr {-$total / 2.0}]
set s_top [expr {$split - $bus_sp / 2 - 0.05}]   ;# source stacks end here
set d_bot [expr {$split + $bus_sp / 2 + 0.05}]   ;# drain stacks start here

set lefts {}
set n_gate 0
set drains {}
set x $x0
set index 0
foreach nf $groups {
    lappend lefts $x
    place sky130_fd_pr__nfet_g5v0d10v5 m$index $x $poly_lo w $fw l $fl nf $nf guard 0
    lassign [roles $index $nf] strips fingers
    set j 0
    foreach role $strips {
        set xc [expr {$x + $sdw / 2 + $j * $pitch}]
        set xa [expr {$xc - $sdw / 2}]
        set xb [expr {$xc + $sdw / 2}]
        switch $role {
            S {
                # Source strap: the strip's via stack up to the source bus
                rect {m1 m2} $xa [expr {$s_top - $via_len}] $xb $s_top
                rect {via1 via2} [expr {$xc - 0.14}] [expr {$s_top - $via_len + 0.1}] [expr {$xc + 0.14}] [expr {$s_top - 0.1}]
            }
            D {
                lappend drains $xc
                rect {m1 m2} $xa $d_bot $xb [expr {$d_bot + $via_len}]
                rect {via1 via2} [expr {$xc - 0.14}] [expr {$d_bot + 0.1}] [expr {$xc + 0.14}] [expr {$d_bot + $via_len - 0.1}]
            }
            R {
                # Replica drain, joined to its gate bars at both ends
                rect m1 $xa [expr {$pad_lo - 0.31}] $xb [expr {$fw - $pad_lo}]
            }
        }
        incr j
    }
    set k 0
    foreach role $fingers {
        set xg [expr {$x + $g0 + $k * $pitch}]
        if {$role eq "G"} {incr n_gate}
        if {$role eq "X"} {
            # Dummy gate tied to the outer strip beside it, at both ends
            if {$k == 0} {
                set xs $x; set xa $x; set xb [expr {$xg + 0.23}]
            } else {
                set xs [expr {$xg + $g0 - $sdw}]; set xa [expr {$xg - 0.23}]; set xb [expr {$xs + $sdw}]
            }
            rect m1 $xs $pad_lo [expr {$xs + $sdw}] [expr {$fw - $pad_lo}]
            rect m1 $xa $pad_lo $xb $pad_hi
            rect m1 $xa [expr {$fw - $pad_hi}] $xb [expr {$fw - $pad_lo}]
        }
        incr k
    }
    if {$index == 2} {
        # Replica gate bars; the lower one is deep enough for the VG via
        set xa [expr {$x + $g0 + $pitch - 0.23}]
        set xb [expr {$x + $g0 + 2 * $pitch + 0.23}]
        rect m1 $xa [expr {$pad_lo - 0.31}] $xb $pad_hi
        rect m1 $xa [expr {$fw - $pad_hi}] $xb [expr {$fw - $pad_lo}]
        set rep_l $x
        set rep_r [expr {$x + $nf * $pitch + $sdw}]
    }
    set x [expr {$x + $nf * $pitch + $sdw + $gap}]
    incr index
}
set x1 [expr {$x - $gap}]

# ------------------------------------------------------------------------------
# Gate straps and spines (GI), met1 + met2
# ------------------------------------------------------------------------------

# Each strap abuts the outer edge of the generator's contact pads, so that
# between the pads the ends of the drain strips face no gate metal.
set sl [expr {$x0 + $g0 + $pitch - 0.23}]   ;# first power finger's contact
set sr [expr {-$sl}]
set ml [expr {$rep_l - 0.2}]                ;# inner ends, beside the replica
set mr [expr {$rep_r + 0.2}]
set strap_lo [expr {$pad_lo - $strap}]
set strap_hi [expr {$fw - $pad_lo + $strap}]
foreach {xa xb} [list $sl $ml $mr $sr] {
    stack m1 via1 m2 $xa $strap_lo $xb $pad_lo
    stack m1 via1 m2 $xa [expr {$fw - $pad_lo}] $xb $strap_hi
}
set spines {}
foreach xl [lrange $lefts 1 end] {
    set xa [expr {$xl - $gap + 0.2}]
    set xb [expr {$xl - 0.2}]
    stack m1 via1 m2 $xa $strap_lo $xb $strap_hi
    lappend spines [expr {($xa + $xb) / 2}]
}

# ------------------------------------------------------------------------------
# p-tap ring (VSS), tied to the source bus by its left and right sides
# ------------------------------------------------------------------------------

set rxa [expr {$x0 - $ring_sp - $ring_w}]
set rxb [expr {$x1 + $ring_sp + $ring_w}]
set rya [expr {$strap_lo - 0.3 - $ring_w}]
set ryb [expr {$strap_hi + 0.3 + $ring_w}]
foreach {xa ya xb yb} [list \
        $rxa $rya $rxb [expr {$rya + $ring_w}] \
        $rxa [expr {$ryb - $ring_w}] $rxb $ryb \
        $rxa $rya [expr {$rxa + $ring_w}] $ryb \
        [expr {$rxb - $ring_w}] $rya $rxb $ryb] {
    rect {mvpsd li m1} $xa $ya $xb $yb
    rect {mvpsc mcon} [expr {$xa + 0.13}] [expr {$ya + 0.13}] [expr {$xb - 0.13}] [expr {$yb - 0.13}]
}
foreach xa [list $rxa [expr {$rxb - $ring_w}]] {
    set xb [expr {$xa + $ring_w}]
    rect m2 $xa $rya $xb $s_top
    rect {via1 via2} [expr {$xa + 0.1}] [expr {$rya + 0.1}] [expr {$xb - 0.1}] [expr {$s_top - 0.1}]
}
# met2 on the top side, between the top strap and the drain bus above it
rect m2 $rxa [expr {$ryb - $ring_w}] $rxb $ryb
rect via1 [expr {$rxa + 0.1}] [expr {$ryb - $ring_w + 0.1}] [expr {$rxb - 0.1}] [expr {$ryb - 0.1}]

# ------------------------------------------------------------------------------
# Drain and source buses, met3 and met4 joined by via3
# ------------------------------------------------------------------------------

set sbus_hi  [expr {$split - $bus_sp / 2}]
set sbus_lo  [expr {$sbus_hi - $bus_w}]
stack m3 via3 m4 $rxa $sbus_lo $rxb $sbus_hi

# Drain bus: lower band, upper band and the bridges between them
set dbus_lo  [expr {$split + $bus_sp / 2}]
set band_hi  [expr {$fw - $pad_hi - $clear}]
set ubus_lo  [expr {$strap_hi + $clear}]
set dbus_hi  [expr {$ubus_lo + $ubus_w}]
set bridges  [list $rxa [expr {$sl - $side_cl}] [expr {$ml + $side_cl}] [expr {$mr - $side_cl}] \
                   [expr {$sr + $side_cl}] $rxb]
# The met3 gaps over the spines. A drain strip beside a spine, which only a
# group of odd size has, keeps met3 over its via stack.
set cuts [list $rxa]
set spans 0.0
foreach xc $spines {
    set xa [expr {$xc - ($gap - 0.4) / 2 - $side_cl}]
    set xb [expr {$xc + ($gap - 0.4) / 2 + $side_cl}]
    foreach xd $drains {
        if {$xd < $xc && $xd + 0.25 > $xa} {set xa [expr {$xd + 0.25}]}
        if {$xd > $xc && $xd - 0.25 < $xb} {set xb [expr {$xd - 0.25}]}
    }
    lappend cuts $xa $xb
    set spans [expr {$spans + ($xb - $xa) / 2}]
}
lappend cuts $rxb
foreach {xa xb} $cuts {
    stack m3 via3 m4 $xa $dbus_lo $xb $band_hi
}
rect m4 $rxa $dbus_lo $rxb $band_hi
stack m3 via3 m4 $rxa $ubus_lo $rxb $dbus_hi
foreach {xa xb} $bridges {
    stack m3 via3 m4 $xa [expr {$band_hi - 0.5}] $xb [expr {$ubus_lo + 0.5}]
}

# ------------------------------------------------------------------------------
# Rg (VG to GI) and the stopper units (G to GI)
# ------------------------------------------------------------------------------

set rg_h [expr {$r_h + $rg_l - 0.5}]
set rg_y [expr {$rya - 1.0 - $rg_h}]
set rs_h [expr {$r_h + $stop_l - 0.5}]
set rs_y [expr {$rg_y - 0.52 - $rs_h}]
set rs_x [expr {-(($n_stop - 1) * $rpitch + 5.73) / 2}]
place sky130_fd_pr__res_high_po_5p73 rstop $rs_x $rs_y l $stop_l nx $n_stop guard 0
place sky130_fd_pr__res_high_po_2p85 rg -1.425 $rg_y l $rg_l guard 0

set gi_lo [expr {$rs_y + $rs_h - $pad_in - $pad_h}]
set gi_hi [expr {$rs_y + $rs_h - $pad_in}]
set g_hi  [expr {$rs_y + $pad_in + $pad_h}]
set g_lo  [expr {$g_hi - $gbar_h}]
set rbx   [expr {-$rs_x - 0.02}]

# GI bar over the units' upper pads, joined to Rg's lower pad
rect m1 -$rbx $gi_lo $rbx $gi_hi
rect m1 -1.405 [expr {$gi_hi - 0.1}] 1.405 [expr {$rg_y + $pad_in + 0.1}]
# A GI riser from the bar to the bottom strap over each unit but the middle
# one, which lies under Rg and the VG line. Units past the ends of the strap
# get none, because the ring's met2 runs there.
set risers {}
for {set n 0} {$n < $n_stop} {incr n} {
    if {$n == $n_stop / 2} continue
    set xc [expr {$rs_x + 5.73 / 2 + $n * $rpitch}]
    if {$xc - $gi_w / 2 < $sl || $xc + $gi_w / 2 > $sr} continue
    set xa [expr {$xc - $gi_w / 2}]
    set xb [expr {$xc + $gi_w / 2}]
    rect m2 $xa [expr {$gi_lo + 0.1}] $xb [expr {$pad_hi - 0.3}]
    rect via1 [expr {$xa + 0.1}] [expr {$gi_lo + 0.2}] [expr {$xb - 0.1}] [expr {$gi_hi - 0.2}]
    lappend risers [expr {$rs_m2 * ($pad_hi - 0.3 - $gi_hi) / ($xb - $xa)}]
}
# G bar under the units' lower pads, its met2 parted where VG crosses
rect m1 -$rbx $g_lo $rbx $g_hi
set vx [expr {$vg_w / 2}]
foreach {xa xb} [list -$rbx [expr {-$vx - 0.3}] [expr {$vx + 0.3}] $rbx] {
    stack m1 via1 m2 $xa $g_lo $xb [expr {$g_hi - 0.1}]
}

# VG line (met2): replica gate bar, Rg's upper pad, bottom edge
rect m2 -$vx $g_lo $vx $pad_hi
rect via1 -$vx [expr {$pad_lo - 0.21}] $vx [expr {$pad_hi - 0.1}]
set rg_top [expr {$rg_y + $rg_h - $pad_in}]
rect via1 -$vx [expr {$rg_top - $pad_h + 0.1}] $vx [expr {$rg_top - 0.1}]

# ------------------------------------------------------------------------------
# Ports G D VG VSS, and the inner net GI that benches probe, on plain metal
# ------------------------------------------------------------------------------

label_at G   m2 -5.0 [expr {$g_lo + 0.05}]
label_at D   m4 0.0  [expr {$dbus_hi - 0.05}]
label_at VG  m2 0.0  [expr {$g_lo + 0.05}]
label_at VSS m4 0.0  [expr {$sbus_lo + 0.05}]
label_at GI  m2 [expr {$sl + 1.0}] [expr {$strap_lo + 0.05}]

# ------------------------------------------------------------------------------
# Resistances from the geometry
# ------------------------------------------------------------------------------

# Buses: from the label at the centre to an end of the array, lumped. The
# label is on the drain bus's upper band; the lower band is reached through
# the centre bridge and joins the upper one again at the end.
set half  [expr {($rxb - $rxa) / 2}]
set w_up  [expr {$dbus_hi - $ubus_lo}]
set w_low [expr {$band_hi - $dbus_lo}]
set r_up  [expr {$rs_m34 * $half / $w_up}]
set r_mid [expr {$rs_m34 * ($ubus_lo - $band_hi) / ([lindex $bridges 3] - [lindex $bridges 2])}]
set r_low [expr {$r_mid + ($rs_m34 * ($half - $spans) + $rs_m4 * $spans) / $w_low}]
set r_drn [expr {$r_up * $r_low / ($r_up + $r_low)}]
set r_src [expr {$rs_m34 * $half / ($sbus_hi - $sbus_lo)}]
puts [format "power_stage: drain bus %.3f ohm = upper band %.2f um wide (%.3f ohm) and lower band %.2f um wide with its bridge (%.3f ohm, %.3f in the bridge) over %.2f um" \
    $r_drn $w_up $r_up $w_low $r_low $r_mid $half]
puts [format "power_stage: source bus %.3f ohm = %.4f ohm/sq x %.2f um / %.2f um" \
    $r_src $rs_m34 $half [expr {$sbus_hi - $sbus_lo}]]
foreach {bus r} [list drain $r_drn source $r_src] {
    if {$r > 0.1} {puts "power_stage: the $bus bus is over 0.1 ohm"; exit 1}
}

# Gate: the fingers' poly as one line of R_line (each finger 48 ohm/sq x w/l,
# all in parallel), its lower ends fed from GI through the risers (R_b), its
# upper ends through R_b and the spines and top strap (R_t); R_c is the poly
# contact and mcon at each end. The gate charges its capacitance evenly along
# the line, and a fraction a of the current enters from below:
#   a = (R_c + R_t + R_line/2) / (R_t + 2 R_c + R_line)
#   R_gate = R_b + a^2 R_c + (1-a)^2 (R_t + R_c) + R_line (a^2 - a + 1/3)
# which is R_line/12 with no strap or contact resistance.
proc gate {r_line r_c r_b r_t} {
    set a [expr {($r_c + $r_t + $r_line / 2) / ($r_t + 2 * $r_c + $r_line)}]
    return [expr {$r_b + $a * $a * $r_c + (1 - $a) ** 2 * ($r_t + $r_c) + $r_line * ($a * $a - $a + 1.0 / 3)}]
}
set r_line [expr {$rs_poly * $fw / $fl / $n_gate}]
set r_c    [expr {($r_pc + $r_mcon) / $n_gate}]
set r_ris  0.0
foreach r $risers {set r_ris [expr {$r_ris + 1.0 / $r}]}
set r_ris  [expr {1.0 / $r_ris}]
# the bottom strap between risers, each feeding half a unit's pitch each way
set r_bs   [expr {$rs_m12 * $rpitch / 2 / $strap / 3 / (2 * [llength $risers])}]
set r_sp   [expr {$rs_m12 * ($strap_hi - $strap_lo) / ($gap - 0.4) / [llength $spines]}]
# the top strap: each outer group end-fed from one spine, each inner group
# fed from both ends, a quarter of the current in each group
set r_outer [expr {$rs_m12 * ([lindex $spines 0] - $sl) / $strap}]
set r_inner [expr {$rs_m12 * ([lindex $spines 1] - [lindex $spines 0]) / $strap}]
set r_ts   [expr {($r_outer / 3 + $r_inner / 12) / 8}]
set r_b    [expr {$r_ris + $r_bs}]
set r_t    [expr {$r_sp + $r_ts}]
puts [format "power_stage: gate of %d fingers: R_line %.3f, R_b %.4f (risers %.4f, strap %.4f), R_t %.4f (spines %.4f, strap %.4f), R_c %.3f ohm" \
    $n_gate $r_line $r_b $r_ris $r_bs $r_t $r_sp $r_ts $r_c]
puts [format "power_stage: gate %.3f ohm from poly and straps, %.3f ohm with the poly contacts" \
    [gate $r_line 0.0 $r_b $r_t] [gate $r_line $r_c $r_b $r_t]]

gds write power_stage.gds
quit -noprompt
