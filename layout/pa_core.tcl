# pa_core: final inverter and class-E switch, drawn with the kit's device generators
# Run from build/layout through the kit's magicrc (make layout); writes pa_core.gds.

# drawing helpers, in um
proc area {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

proc place {cell x y} {
    area $x $y $x $y
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# a tap strip in the form of the kit's subconn_draw
proc tap {contact diffusion x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $contact
    set along [expr {$x2 - $x1 > $y2 - $y1 ? {e w} : {n s}}]
    foreach side $along {box grow $side 0.08um}
    paint li
    foreach side $along {box grow $side 0.04um}
    paint $diffusion
}

# m1 over an S/D strip from y1 to y2, with via1 to the bus above it
proc strap {x y1 y2 via1 via2} {
    area [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
    sky130::mcon_draw vert
    via via1 [expr {$x - 0.13}] $via1 [expr {$x + 0.13}] $via2
}

proc pin {text layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $text c $layer
    port make
}

# S/D strip positions from a device's centre; even strips (the outer ones too)
# are sources, which keeps the longer end diffusions off the drain
proc strips {fingers step} {
    set result {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend result [expr {($i - $fingers / 2.0) * $step}]
    }
    return $result
}

# sizes
set rows 4                      ;# one switch row and one inverter slice each
set pitch 9.5                   ;# leaves a 1.7 um gate strip between switch rows
set switch_fingers 40           ;# 4 x 40 x 7.5 um = 1200 um
set switch_pitch 0.79
set pull_down_fingers 22        ;# 4 x 22 x 5 um = 440 um, low-Vt
set pull_up_fingers 30          ;# 4 x 30 x 5 um = 600 um
set thin_pitch 0.48

# devices, with li only on their S/D strips (strap draws the m1)
drc off
cellname create pa_core_placed
load pa_core_placed
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w 7.5 l 0.5 nf $switch_fingers guard 0 viasrc 0 viadrn 0]
set pull_down [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 5 l 0.15 nf $pull_down_fingers guard 0 viasrc 0 viadrn 0]
set pull_up [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5 l 0.15 nf $pull_up_fingers guard 0 viasrc 0 viadrn 0]
load pa_core_placed

# floorplan columns, left to right
set drv_bus {0 1.5}
set vdrv_bus {1.9 3.4}
set ntap_x 2.65
set pull_up_x [expr {3.4 + ($pull_up_fingers - 1) * $thin_pitch / 2 + 0.385}]
set pull_up_half [expr {$pull_up_fingers * $thin_pitch / 2}]
set pull_down_left [expr {3.4 + $pull_up_fingers * $thin_pitch + 1.3}]  ;# 1.3 um past the pull-up's last strip
set pull_down_x [expr {$pull_down_left + ($pull_down_fingers - 1) * $thin_pitch / 2 + 0.385}]
set pull_down_half [expr {$pull_down_fingers * $thin_pitch / 2}]
set ptap_x 32.1
set pgnd_bus {32.8 35.3}
set row_half [expr {$switch_fingers * $switch_pitch / 2 + 0.145}]  ;# centre to diffusion edge
set switch_x [expr {35.3 + 2.6 + $row_half}]  ;# row diffusion 2.6 um past the PGND bus
set spine [list [expr {$switch_x - $row_half - 1.895}] [expr {$switch_x - $row_half - 0.395}]]
set ring_left [expr {$switch_x - $row_half - 2.495}]
set ring_right [expr {$switch_x + $row_half + 0.895}]
set drain_bus [list [expr {$switch_x + $row_half + 1.495}] [expr {$switch_x + $row_half + 3.495}]]  ;# 2 um, outside the PGND ring

set top_y 0.0
set bottom_y [expr {-($rows - 1) * $pitch}]

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    place $switch $switch_x $y
    place $pull_down $pull_down_x $y
    place $pull_up $pull_up_x $y
}

# switch rows: drains strapped and collected on the upper half, sources on the
# lower half. Full-length m1 on every strip gave 238 fF from DRAIN to PGND, as
# drain and source m1 faced each other over 7.5 um. Half straps give 104 fF,
# and their li halves add 0.26 ohm to the 4 ohm that an RC extraction gives.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    set i 0
    foreach x [strips $switch_fingers $switch_pitch] {
        set x [expr {$switch_x + $x}]
        if {$i % 2} {
            strap $x $y [expr {$y + 3.6}] [expr {$y + 1.6}] [expr {$y + 3.5}]
        } else {
            strap $x $y [expr {$y - 3.6}] [expr {$y - 3.5}] [expr {$y - 0.5}]
        }
        incr i
    }

    # DRAIN strip: 2 um of m2 and m3 for a quarter of the 60 mA peak, no more,
    # since every um faces the source straps and adds shunt capacitance
    set left [expr {$switch_x - $row_half + 0.505}]
    set right [lindex $drain_bus 1]
    foreach layer {m2 m3} {
        rect $layer $left [expr {$y + 1.55}] $right [expr {$y + 3.55}]
    }
    # via2 in short arrays, so that the RC extraction sees both layers
    for {set x [expr {$switch_x - $row_half + 0.705}]} {$x + 1.5 < $switch_x + $row_half - 0.705} {set x [expr {$x + 2.0}]} {
        via via2 $x [expr {$y + 1.7}] [expr {$x + 1.5}] [expr {$y + 3.4}]
    }

    # PGND strip, 3.1 um of m2 and m3 out to the bus
    set left [lindex $pgnd_bus 0]
    set right [expr {$switch_x + $row_half + 0.095}]
    foreach layer {m2 m3} {
        rect $layer $left [expr {$y - 3.55}] $right [expr {$y - 0.45}]
    }
    for {set x [expr {$switch_x - $row_half - 0.095}]} {$x + 1.5 < $switch_x + $row_half + 0.095} {set x [expr {$x + 2.0}]} {
        via via2 $x [expr {$y - 3.4}] [expr {$x + 1.5}] [expr {$y - 0.6}]
    }
}

# switch gate: m1 strips over the poly contacts at both finger ends, each
# shared by two rows, joined by a spine on the inverter side
set gate_right [expr {$switch_x + $row_half - 0.305}]
rect m1 [lindex $spine 0] [expr {$top_y + 3.91}] $gate_right [expr {$top_y + 5.4}]
rect m1 [lindex $spine 0] [expr {$bottom_y - 5.4}] $gate_right [expr {$bottom_y - 3.91}]
for {set row 1} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    rect m1 [lindex $spine 0] [expr {$y + 3.91}] $gate_right [expr {$y + $pitch - 3.91}]
}
rect m1 [lindex $spine 0] [expr {$bottom_y - 5.4}] [lindex $spine 1] [expr {$top_y + 5.4}]

# PGND guard ring around the switch, with mcon and m1 along every side; the
# top and bottom contacts stop short of the corners, where full-length ones
# break the mcon spacing
set ring [dict merge $sky130::ruleset {
    plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub
    viagl 100 viagr 100 viagt 90 viagb 90 full_metal 1
}]
set ring_top [expr {$top_y + 6.0}]
set ring_bottom [expr {$bottom_y - 6.0}]
set middle_x [expr {($ring_left + $ring_right) / 2}]
set middle_y [expr {($ring_top + $ring_bottom) / 2}]
area $middle_x $middle_y $middle_x $middle_y
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] $ring

# substrate taps between the switch rows keep every drain within 15 um of a
# tap. They lie under the gate strips, so they reach PGND in li through the
# ring at both ends.
for {set row 1} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch + $pitch / 2}]
    tap mvpsc mvpsd $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
}

# ring to the PGND strips
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    via via1 [expr {$ring_left - 0.15}] [expr {$y - 3.4}] [expr {$ring_left + 0.15}] [expr {$y - 0.6}]
}

# n-well collector ring around the PGND ring, tied to VDRV. Its well stands
# 0.43 um off the p+ ring (hvdifftap.20) and encloses the MV n-tap by 0.33 um.
# The right side lies under the DRAIN bus, so it is contacted in li only: mcon
# and m1 there would face the bus and add 1.1 fF to DRAIN.
set collector_step [expr {0.145 + 0.43 + 0.33 + 0.145}]  ;# ring centre to collector centre
set collector_left [expr {$ring_left - $collector_step}]
set collector_right [expr {$ring_right + $collector_step}]
set collector_top [expr {$ring_top + $collector_step}]
set collector_bottom [expr {$ring_bottom - $collector_step}]
set collector [dict merge $sky130::ruleset {
    plus_diff_type mvnsd plus_contact_type mvnsc sub_type psub
    viagl 100 viagr 0 viagt 90 viagb 90 full_metal 1
}]
area $middle_x $middle_y $middle_x $middle_y
sky130::guard_ring [expr {$collector_right - $collector_left}] [expr {$collector_top - $collector_bottom}] $collector

# The well is painted here, since guard_ring paints its substrate type over
# the whole ring and into the inner half of any well it draws itself.
set well_half [expr {0.145 + 0.33}]
foreach x [list $collector_left $collector_right] {
    rect nwell [expr {$x - $well_half}] [expr {$collector_bottom - $well_half}] [expr {$x + $well_half}] [expr {$collector_top + $well_half}]
}
foreach y [list $collector_top $collector_bottom] {
    rect nwell [expr {$collector_left - $well_half}] [expr {$y - $well_half}] [expr {$collector_right + $well_half}] [expr {$y + $well_half}]
}

# m1 along the left, top and bottom sides, closed round the corners where the
# contacts stop short, and VDRV in m2 from the VDRV bus along the top and bottom
rect m1 [expr {$collector_left - 0.115}] [expr {$collector_bottom - 0.115}] [expr {$collector_left + 0.115}] [expr {$collector_top + 0.115}]
foreach y [list $collector_top $collector_bottom] {
    rect m1 [expr {$collector_left - 0.115}] [expr {$y - 0.115}] [expr {$collector_right + 0.115}] [expr {$y + 0.115}]
    rect m2 [lindex $vdrv_bus 0] [expr {$y - 0.5}] [expr {$collector_right + 0.2}] [expr {$y + 0.5}]
    via via1 [expr {$collector_left - 0.15}] [expr {$y - 0.15}] [expr {$collector_right + 0.15}] [expr {$y + 0.15}]
    via via2 [expr {[lindex $vdrv_bus 0] + 0.1}] [expr {$y - 0.4}] [expr {[lindex $vdrv_bus 1] - 0.1}] [expr {$y + 0.4}]
}

# inverter slices: drains up to GATE, sources down to VDRV or PGND. These S/D
# straps are full length, since their resistance is in the gate-fall path.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    foreach {device fingers} [list $pull_up_x $pull_up_fingers $pull_down_x $pull_down_fingers] {
        set i 0
        foreach x [strips $fingers $thin_pitch] {
            set x [expr {$device + $x}]
            if {$i % 2} {
                strap $x [expr {$y - 2.35}] [expr {$y + 2.35}] [expr {$y + 0.4}] [expr {$y + 2.3}]
            } else {
                strap $x [expr {$y - 2.35}] [expr {$y + 2.35}] [expr {$y - 2.3}] [expr {$y - 0.4}]
            }
            incr i
        }
    }

    # GATE, from both drains to the switch spine
    rect m2 [expr {$pull_up_x - $pull_up_half - 0.2}] [expr {$y + 0.35}] [lindex $spine 1] [expr {$y + 2.35}]
    via via1 [expr {[lindex $spine 0] + 0.1}] [expr {$y + 0.5}] [expr {[lindex $spine 1] - 0.1}] [expr {$y + 2.2}]

    # VDRV and PGND
    rect m2 [lindex $vdrv_bus 0] [expr {$y - 2.35}] [expr {$pull_up_x + $pull_up_half + 0.2}] [expr {$y - 0.35}]
    via via2 [expr {[lindex $vdrv_bus 0] + 0.1}] [expr {$y - 2.2}] [expr {[lindex $vdrv_bus 1] - 0.1}] [expr {$y - 0.5}]
    rect m2 [expr {$pull_down_x - $pull_down_half - 0.2}] [expr {$y - 2.35}] [lindex $pgnd_bus 1] [expr {$y - 0.35}]
    via via2 [expr {[lindex $pgnd_bus 0] + 0.1}] [expr {$y - 2.2}] [expr {[lindex $pgnd_bus 1] - 0.1}] [expr {$y - 0.5}]

    # The pull-down's source current raises its own source above PGND and
    # so takes drive from it: m3 doubles the PGND strip out to the bus.
    set left [expr {$pull_down_x - $pull_down_half - 0.2}]
    rect m3 $left [expr {$y - 2.35}] [lindex $pgnd_bus 0] [expr {$y - 0.35}]
    for {set x $left} {$x + 1.6 < [lindex $pgnd_bus 0]} {set x [expr {$x + 2.0}]} {
        via via2 [expr {$x + 0.1}] [expr {$y - 2.2}] [expr {$x + 1.6}] [expr {$y - 0.5}]
    }
}

# DRV: m1 strips over the alternating poly contacts, out to the DRV bus. Each
# strip stays under 3 um wide, since wide m1 needs 0.28 um to the S/D straps.
set drv_right [expr {$pull_down_x + $pull_down_half + 0.2}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    foreach {low high} {2.66 3.6 -3.6 -2.66} {
        rect m1 [lindex $drv_bus 0] [expr {$y + $low}] $drv_right [expr {$y + $high}]
        via via1 [expr {[lindex $drv_bus 0] + 0.1}] [expr {$y + $low + 0.1}] [expr {[lindex $drv_bus 1] - 0.1}] [expr {$y + $high - 0.1}]
    }
}
rect m2 [lindex $drv_bus 0] [expr {$bottom_y - 3.6}] [lindex $drv_bus 1] [expr {$top_y + 3.6}]

# n-well for the pull-up, with a tap column under the VDRV bus and a tap row
# above and below every slice, so that no p-diffusion is 15 um from a tap
rect nwell [expr {[lindex $vdrv_bus 0] + 0.1}] [expr {$bottom_y - 5.3}] [expr {$pull_up_x + $pull_up_half + 0.4}] [expr {$top_y + 5.3}]
tap nsc nsd [expr {$ntap_x - 0.085}] [expr {$bottom_y - 4.75}] [expr {$ntap_x + 0.085}] [expr {$top_y + 4.75}]
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$top_y + $pitch / 2 - $row * $pitch}]
    tap nsc nsd $ntap_x [expr {$y - 0.085}] [expr {$pull_up_x + $pull_up_half + 0.1}] [expr {$y + 0.085}]
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    strap $ntap_x [expr {$y - 2.2}] [expr {$y - 0.5}] [expr {$y - 2.2}] [expr {$y - 0.5}]
}
rect m3 [lindex $vdrv_bus 0] [expr {$collector_bottom - 0.5}] [lindex $vdrv_bus 1] [expr {$collector_top + 0.5}]

# substrate taps for the pull-down
area [expr {$ptap_x - 0.085}] [expr {$bottom_y - 2.3}] [expr {$ptap_x + 0.085}] [expr {$top_y + 2.3}]
sky130::subconn_draw
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    strap $ptap_x [expr {$y - 2.2}] [expr {$y - 0.5}] [expr {$y - 2.2}] [expr {$y - 0.5}]
}

# PGND and DRAIN buses, m3 to m5. Their vias are drawn as separate arrays of
# one via4 cut each, 1.6 um apart: the RC extraction joins the layers of one
# long array at a single point, and one cut of via4 per row is 0.38 ohm.
foreach {bus low high} [list $pgnd_bus [expr {$bottom_y - 3.55}] [expr {$top_y - 0.45}] \
                             $drain_bus [expr {$bottom_y + 1.55}] [expr {$top_y + 3.55}]] {
    lassign $bus left right
    foreach layer {m3 m4 m5} {
        rect $layer $left $low $right $high
    }
    for {set y [expr {$low + 0.12}]} {$y + 1.3 <= $high} {set y [expr {$y + 1.6}]} {
        via via3 [expr {$left + 0.1}] $y [expr {$right - 0.1}] [expr {$y + 1.18}]
        via via4 [expr {$left + 0.12}] $y [expr {$right - 0.12}] [expr {$y + 1.18}]
    }
}

# ports
pin DRV metal2 [lindex $drv_bus 0] -1.0 [lindex $drv_bus 1] 1.0
pin GATE metal1 [lindex $spine 0] [expr {$top_y + 4.0}] [lindex $spine 1] [expr {$top_y + 5.3}]
pin DRAIN metal4 [lindex $drain_bus 0] [expr {$top_y + 1.6}] [lindex $drain_bus 1] [expr {$top_y + 3.5}]
pin VDRV metal3 [lindex $vdrv_bus 0] -1.0 [lindex $vdrv_bus 1] 1.0
pin PGND metal4 [lindex $pgnd_bus 0] -3.0 [lindex $pgnd_bus 1] -1.0

# The device cells are flattened into pa_core: written as a hierarchy, their
# HVI disagrees with the guard ring's and Magic reports CIF errors.
select top cell
flatten pa_core
load pa_core
gds write pa_core.gds
quit -noprompt
