# pa_taper: the EN NAND and four inverters that drive DRV, drawn with the kit's device generators
# Run from build/layout through the kit's magicrc (make layout); writes pa_taper.gds.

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

# a horizontal tap strip in the form of the kit's subconn_draw, with m1 and
# via1 to the rail above it in short arrays
proc tap {contact diffusion x1 x2 y} {
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    paint $contact
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint $diffusion
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::mcon_draw
    for {set x $x1} {$x + 1.5 <= $x2} {set x [expr {$x + 2.0}]} {
        via via1 $x [expr {$y - 0.13}] [expr {$x + 1.5}] [expr {$y + 0.13}]
    }
}

# via2 in short arrays over a solid m2 area, so that m2 and m3 share the current
proc via2_row {x1 x2 y1 y2} {
    for {set x $x1} {$x + 1.0 <= $x2} {set x [expr {$x + 2.0}]} {
        via via2 $x $y1 [expr {min($x + 1.5, $x2)}] $y2
    }
}

# m1 over an S/D strip, with via1 over part of it
proc strap {x y1 y2 via1 via2} {
    area [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    sky130::mcon_draw vert
    via via1 [expr {$x - 0.13}] $via1 [expr {$x + 0.13}] $via2
}

proc pin {text layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $text c $layer
    port make
}

# sizes, as in the schematic: name, type, finger width, fingers, column, straps
set finger_pitch 0.48
set gate_strip 0.4                                   ;# m1 over the poly contacts, narrow to keep the gate nets light
set devices {}
lappend devices MPE pfet 1   1  0 full              ;# pulls N1 high with EN low
lappend devices MNE nfet 6   16 0 half              ;# 96 um under MN1, so the NAND keeps MN1's skew
lappend devices MP1 pfet 3   2  1 half              ;# 6 um: a light load on the input stage
lappend devices MN1 nfet 4   2  1 half              ;# 8 um, skewed strong against MP1
lappend devices MP2 pfet 4   4  2 half              ;# 16 um
lappend devices MN2 nfet 4   2  2 half              ;# 8 um
lappend devices MP3 pfet 4   11 3 half              ;# 44 um
lappend devices MN3 nfet 4.4 5  3 half              ;# 22 um
lappend devices MP4 pfet 5   24 4 full              ;# 120 um
lappend devices MN4 nfet 5   12 4 full              ;# 60 um
lappend devices MP5 pfet 5   60 5 full              ;# 300 um: DRV's rise, which sets the switch gate's fall
lappend devices MN5 nfet 5   30 5 full              ;# 150 um

# Rows: the pfets stand on one line and the nfets hang from another 1.5 um
# below, so the inner gate contacts of a column share one m1 channel between
# the rows, whatever the finger widths.
set p_line 0.75
set n_line -0.75
set p_widest 5                                       ;# MP4, MP5
set n_widest 6                                       ;# MNE
set ntap_y [expr {$p_line + $p_widest + 1.6}]
set ptap_y [expr {$n_line - $n_widest - 1.6}]
set vdrv_rail [list [expr {$p_line + $p_widest + 1.2}] [expr {$ntap_y + 0.9}]]
set pgnd_rail [list [expr {$ptap_y - 0.9}] [expr {$n_line - $n_widest - 1.2}]]

# Columns, left to right: EN (MPE, MNE), IN (MP1, MN1), then the four
# inverters. Each column starts with a 0.5 um m1 gate bar, 0.5 um clear of
# the straps either side. EN comes first, so N1 stays short.
set column_bar {}
set column_first {}
set column_last {}
set x 0.0
for {set column 0} {$column < 6} {incr column} {
    set widest 0
    foreach {name type w nf c straps} $devices {
        if {$c == $column} {set widest [expr {max($widest, $nf)}]}
    }
    lappend column_bar $x
    lappend column_first [expr {$x + 1.0}]
    lappend column_last [expr {$x + 1.0 + $widest * $finger_pitch}]
    set x [expr {$x + 1.5 + $widest * $finger_pitch}]
}
set right [expr {[lindex $column_last end] + 0.6}]

# device cells, with li only on their S/D strips (strap draws the m1); MPE
# has its gate contact only below, so its source strap can rise to VDRV
drc off
cellname create pa_taper_placed
load pa_taper_placed
foreach {name type w nf column straps} $devices {
    set extra [expr {$name eq "MPE" ? {topc 0} : {}}]
    set cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l 0.15 nf $nf guard 0 viasrc 0 viadrn 0 {*}$extra]
}
load pa_taper_placed

# Each device's centre; inner means towards the other row. MPE stands at
# the right of the EN column, next to the IN column's drains. The generator
# shifts it down by 0.18 um, since it contacts the gate only below.
foreach {name type w nf column straps} $devices {
    set first [lindex $column_first $column]
    if {$name eq "MPE"} {set first [expr {[lindex $column_last $column] - $finger_pitch}]}
    set centre_x [expr {$first + $nf * $finger_pitch / 2}]
    if {$type eq "pfet"} {
        set centre_y [expr {$p_line + $w / 2.0}]
        set inward -1
    } else {
        set centre_y [expr {$n_line - $w / 2.0}]
        set inward 1
    }
    set shift [expr {$name eq "MPE" ? -0.18 : 0.0}]
    place $cell($name) $centre_x [expr {$centre_y + $shift}]
    set geometry($name) [list $first $nf $w $centre_y $inward]
}

# S/D straps. Drains take via1 on the inner half and sources on the outer
# half, which alternate along the row. The last two stages have m1 over the
# whole strip, as their resistance is in the DRV edge. The smaller devices
# have m1 only where the via is, which keeps drain m1 from facing source m1:
# full straps there put 12 fF more on N1 to N3 and N1S, and DRV's rise came
# 8 ps later at ss_cold. In MNE the outer strips are N1S and go inward, and
# MN1's N1S strips go outward to a plate of their own.
proc device_straps {geometry straps odd_inward} {
    lassign $geometry first nf w centre_y inward
    set half [expr {$w / 2.0}]
    set bottom [expr {$centre_y - $half + 0.15}]
    set top [expr {$centre_y + $half - 0.15}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$first + $i * 0.48}]
        set side [expr {($i % 2 == 1) == $odd_inward ? $inward : -$inward}]
        set far [expr {$centre_y + $side * ($half - 0.2)}]
        set near [expr {$centre_y + $side * 0.4}]
        if {$straps eq "full"} {
            strap $x $bottom $top [expr {min($far, $near)}] [expr {max($far, $near)}]
        } else {
            set end [expr {$centre_y + $side * 0.35}]
            set edge [expr {$centre_y + $side * ($half - 0.15)}]
            strap $x [expr {min($edge, $end)}] [expr {max($edge, $end)}] \
                [expr {min($far, $near)}] [expr {max($far, $near)}]
        }
    }
}

foreach {name type w nf column straps} $devices {
    if {$name eq "MPE"} continue
    device_straps $geometry($name) $straps [expr {$name ne "MNE"}]
}

# MPE: its left strip is VDRV, its m1 carried above the diffusion to a via,
# and its right strip N1, joined to the IN column's drain plate over the IN bar
lassign $geometry(MPE) first
area [expr {$first - 0.085}] [expr {$p_line + 0.15}] [expr {$first + 0.085}] [expr {$p_line + 0.85}]
sky130::mcon_draw vert
rect m1 [expr {$first - 0.115}] [expr {$p_line + 0.09}] [expr {$first + 0.115}] [expr {$p_line + 1.95}]
via via1 [expr {$first - 0.13}] [expr {$p_line + 1.45}] [expr {$first + 0.13}] [expr {$p_line + 1.9}]
set mpe_drain [expr {$first + 0.48}]
area [expr {$mpe_drain - 0.085}] [expr {$p_line + 0.15}] [expr {$mpe_drain + 0.085}] [expr {$p_line + 0.85}]
sky130::mcon_draw vert
via via1 [expr {$mpe_drain - 0.13}] [expr {$p_line + 0.15}] [expr {$mpe_drain + 0.13}] [expr {$p_line + 0.55}]
rect m2 [expr {$mpe_drain - 0.13}] [expr {$p_line + 0.1}] [expr {[lindex $column_first 1] + 0.13}] [expr {$p_line + 0.6}]

# gates: m1 strips over the poly contacts above and below each device, the
# inner ones of a column merged into one channel between the rows, and the
# column's gate bar joining them
for {set column 0} {$column < 6} {incr column} {
    set bar [lindex $column_bar $column]
    set top [expr {$p_line - 0.16}]
    set bottom [expr {$n_line + 0.16}]
    foreach {name type w nf c straps} $devices {
        if {$c != $column} continue
        lassign $geometry($name) first nf w centre_y inward
        set end [expr {$first + $nf * 0.48 - 0.05}]
        if {$type eq "pfet"} {
            if {$name ne "MPE"} {
                rect m1 $bar [expr {$p_line + $w + 0.16}] $end [expr {$p_line + $w + 0.16 + $gate_strip}]
                set top [expr {$p_line + $w + 0.16 + $gate_strip}]
            }
        } else {
            rect m1 $bar [expr {$n_line - $w - 0.16 - $gate_strip}] $end [expr {$n_line - $w - 0.16}]
            set bottom [expr {$n_line - $w - 0.16 - $gate_strip}]
        }
    }
    rect m1 $bar [expr {$n_line + 0.16}] [expr {[lindex $column_last $column] - 0.05}] [expr {$p_line - 0.16}]
    rect m1 $bar $bottom [expr {$bar + 0.5}] $top
}

# Drain plates in m2, one over each device's inner half, out over the next
# column's gate bar with via1 onto it. They leave the gate channel between
# the rows uncovered: one plate across both rows put 0.6 fF of m2 over it
# per column, which the inverter's gain doubles on its input.
foreach {column pfet nfet} {1 MP1 MN1  2 MP2 MN2  3 MP3 MN3  4 MP4 MN4  5 MP5 MN5} {
    set from [expr {[lindex $column_first $column] - 0.15}]
    set to [expr {$column < 5 ? [lindex $column_bar [expr {$column + 1}]] + 0.5 : $right}]
    set p_half [list [expr {$p_line + 0.15}] [expr {[lindex $geometry($pfet) 3] - 0.35}]]
    set n_half [list [expr {[lindex $geometry($nfet) 3] + 0.35}] [expr {$n_line - 0.15}]]
    foreach half [list $p_half $n_half] {
        lassign $half low high
        rect m2 $from $low $to $high
        if {$column < 5} {
            via via1 [expr {$to - 0.45}] [expr {$low + 0.05}] [expr {$to - 0.05}] [expr {$high - 0.05}]
        }
    }
}

# OUT: the two halves joined at the right-hand end
set out_plate [list [lindex $n_half 0] [lindex $p_half 1]]
rect m2 [expr {$right - 1.0}] [lindex $out_plate 0] $right [lindex $out_plate 1]

# N1S: MNE's inner plate, MN1's outer plate, and a bridge over the IN bar
set mne_centre [lindex $geometry(MNE) 3]
set mn1_centre [lindex $geometry(MN1) 3]
rect m2 [expr {[lindex $column_first 0] - 0.15}] [expr {$mne_centre + 0.35}] \
    [expr {[lindex $column_last 0] + 0.13}] [expr {$n_line - 0.15}]
rect m2 [expr {[lindex $column_first 1] - 0.15}] [expr {$n_line - 3.85}] \
    [expr {[lindex $column_last 1] + 0.13}] [expr {$mn1_centre - 0.35}]
rect m2 [lindex $column_last 0] [expr {$n_line - 2.75}] [expr {[lindex $column_first 1] + 0.13}] [expr {$n_line - 2.25}]

# source plates in m2 out to the rails, with m3 over them
foreach {name type w nf column straps} $devices {
    if {$name eq "MN1"} continue
    lassign $geometry($name) first nf w centre_y
    set from [expr {$first - 0.15}]
    set to [expr {$first + $nf * 0.48 + 0.13}]
    if {$name eq "MPE"} {
        rect m2 $from [expr {$p_line + 1.4}] [expr {$first + 0.18}] [lindex $vdrv_rail 0]
    } elseif {$type eq "pfet"} {
        rect m2 $from [expr {$centre_y + 0.35}] $to [lindex $vdrv_rail 0]
        via2_row [expr {$from + 0.05}] [expr {$to - 0.05}] [expr {max($centre_y + 0.45, $p_line + 3.05)}] [expr {[lindex $vdrv_rail 0] - 0.15}]
    } else {
        rect m2 $from [lindex $pgnd_rail 1] $to [expr {$centre_y - 0.35}]
        via2_row [expr {$from + 0.05}] [expr {$to - 0.05}] [expr {[lindex $pgnd_rail 1] + 0.15}] [expr {min($centre_y - 0.45, $n_line - 3.05)}]
    }
}

# VDRV and PGND rails, m2 and m3, over their taps
set left -0.6
foreach {rail far} [list $vdrv_rail [expr {$p_line + 3.0}] $pgnd_rail [expr {$n_line - 3.0}]] {
    lassign $rail low high
    rect m2 $left $low $right $high
    rect m3 $left [expr {min($low, $far)}] $right [expr {max($high, $far)}]
    via2_row [expr {$left + 0.1}] [expr {$right - 0.1}] [expr {$low + 0.1}] [expr {$high - 0.1}]
}

# n-well over the pfet row and its tap, substrate tap under the nfet row;
# no device is 8 um from its tap
rect nwell [expr {$left - 0.1}] [expr {$p_line - 0.5}] [expr {$right + 0.1}] [expr {$ntap_y + 0.6}]
tap nsc nsd [expr {$left + 0.3}] [expr {$right - 0.3}] $ntap_y
tap psc psd [expr {$left + 0.3}] [expr {$right - 0.3}] $ptap_y

# ports
pin EN metal1 0 [expr {$n_line - 2.0}] 0.5 [expr {$p_line - 0.2}]
pin IN metal1 [lindex $column_bar 1] [expr {$n_line - 2.0}] [expr {[lindex $column_bar 1] + 0.5}] [expr {$n_line - 0.5}]
pin OUT metal2 [expr {$right - 1.0}] [lindex $out_plate 0] $right [lindex $out_plate 1]
pin VDRV metal3 [expr {$right - 2.0}] [lindex $vdrv_rail 0] $right [lindex $vdrv_rail 1]
pin PGND metal3 [expr {$right - 2.0}] [lindex $pgnd_rail 0] $right [lindex $pgnd_rail 1]

select top cell
flatten pa_taper
load pa_taper
gds write pa_taper.gds
quit -noprompt
