# pa_input: input stage and bias replica as one matched cell, drawn with the kit's device generators
# Run from build/layout through the kit's magicrc (make layout); writes pa_input.gds.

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

# a via centred on x between y1 and y2, of the least width that the kind allows
proc via_at {kind x y1 y2} {
    set half [dict get {via1 0.13 via2 0.2 via3 0.2} $kind]
    via $kind [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc place {cell x y {orientation 0}} {
    area $x $y $x $y
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

proc tap {contact diffusion x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $contact
    set along [expr {$x2 - $x1 > $y2 - $y1 ? {e w} : {n s}}]
    foreach side $along {box grow $side 0.08um}
    paint li
    foreach side $along {box grow $side 0.04um}
    paint $diffusion
}

# m1 over an S/D strip from y1 to y2, with a via1 to the line between via1 and via2
proc strap {x y1 y2 {via1 {}} {via2 {}}} {
    area [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
    sky130::mcon_draw vert
    if {$via1 ne {}} {
        strap_via $x $via1 $via2
    }
}

proc pin {text layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $text c $layer
    port make
}

# S/D strips of a unit
proc strips {centre fingers {step 0.48}} {
    set result {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend result [expr {$centre + ($i - $fingers / 2.0) * $step}]
    }
    return $result
}

# The kit's generator contacts a unit's gates at alternate ends. Poly bars join
# them at both ends, from 0.11 um off the diffusion out over the pads, trimmed
# to keep 0.24 um from the next unit's.
proc join_gates {centre y edge pad {fingers 2}} {
    set half [expr {($fingers - 1) * 0.24}]
    rect poly [expr {$centre - $half - 0.075}] [expr {$y + $edge + 0.11}] [expr {$centre + $half + 0.165}] [expr {$y + $pad + 0.165}]
    rect poly [expr {$centre - $half - 0.165}] [expr {$y - $pad - 0.165}] [expr {$centre + $half + 0.075}] [expr {$y - $edge - 0.11}]
}

# A via1 on a vertical strap. The kit's via1_draw widens the m1 sideways, which
# would leave only 0.12 um between straps at the 0.48 um pitch, so here both
# metals are widened along the strap instead.
proc strap_via {x y1 y2} {
    area [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

# m1 from a gate pad at (x, pad) out to a via1 on the line at y
proc gate_via {x pad y} {
    rect m1 [expr {$x - 0.145}] [expr {min($pad, $y)}] [expr {$x + 0.145}] [expr {max($pad, $y)}]
    strap_via $x [expr {$y - 0.13}] [expr {$y + 0.13}]
}

# A gate pad left on its own is under m1's least area (0.083 um2), so it is
# lengthened away from the device by 0.1 um.
proc pad_area {x pad direction} {
    set outer [expr {$pad + $direction * 0.215}]
    rect m1 [expr {$x - 0.145}] [expr {min($pad, $outer)}] [expr {$x + 0.145}] [expr {max($pad, $outer)}]
}

# A dummy's strips and gate pads in one piece of m1, so that its drain, gate and
# source are one net and LVS drops it. Its strip shared with the row is left out.
proc tie_dummy {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
}

# sizes
set finger 6                    ;# the pull-ups and footers in 6 um fingers, as drawn in the schematic
set n_finger 4.5                ;# MN1 and MNR in 4.5 um fingers, two an island
set unit_pitch 0.96             ;# two fingers of 0.48 um, sources shared with the next unit
set island_pitch 1.52           ;# two-finger islands, 0.27 um of diffusion apart
set inverter_pattern {A B B A A B}            ;# pull-ups: three units each, centroids 1/3 unit apart
set island_pattern {A B B A}                  ;# MN1 and MNR: two islands each, common centroid
set footer_pattern {A B B A A B B A A B B A}  ;# six units each, common centroid
set footer_fingers 4                          ;# 12 x 4 x 6 um = 2 x 144 um
set n_pad [expr {$finger / 2 + 0.275}]        ;# gate pad centres of the kit's nfet
set p_pad [expr {$finger / 2 + 0.32}]         ;# and of its pfet
set island_pad [expr {$n_finger / 2 + 0.275}]  ;# and of the islands

# floorplan, left to right: the termination RT, the MIM columns (CC over CX,
# CU over CR), then the transistor block with the bias resistors above it
set rows_x 75.1                 ;# centre of the matched rows: the footer row's tap column stands 1.4 um right of CU
set footer_y 5.6
set inverter_y 14.1             ;# 8.5 um above the footers: the GIN gate line lies between
set pull_up_y 22.1              ;# 8 um above: the REP gate line between them is shared

set gin_x [expr {$rows_x - 1.6}]
set mid_riser_x [expr {$rows_x + 4.85}]  ;# MID's one riser, right of the rows, out of the pairs' lines
set rep_x [expr {$rows_x + 1.6}]
set foot_x [expr {$rows_x - 3.2}]
set rfoot_x [expr {$rows_x + 3.2}]
set vdda_risers [list $foot_x $rfoot_x]  ;# above the inverter row, where FOOT and RFOOT end

# devices, with li only on their S/D strips (strap draws the m1)
drc off
cellname create pa_input_placed
load pa_input_placed
proc device {kind args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args guard 0 viasrc 0 viadrn 0]
    load pa_input_placed
    return $cell
}
set p_unit [device pfet_01v8 w $finger l 0.15 nf 2]          ;# MP1 and MPR, 3 units each
set n_island [device nfet_01v8 w $n_finger l 0.15 nf 2]  ;# MN1 and MNR, 2 islands each
set n_footer [device nfet_01v8 w $finger l 0.15 nf $footer_fingers]  ;# MNF and MNFR, 6 units each
set n_dummy [device nfet_01v8 w $finger l 0.15 nf 2]         ;# footer row ends
set second_up [device pfet_01v8 w 4 l 0.15 nf 2]             ;# MP2
set second_down [device nfet_01v8 w 4 l 0.15 nf 1]           ;# MN2
set hold_up [device pfet_01v8 w 1 l 0.15 nf 1]               ;# MPU
set divider_switch [device nfet_01v8 w 2 l 0.15 nf 1]        ;# MRD

# the m2 lines of each row, as offsets from its centre line
set p_lines {mid {2.0 2.6} rep {0.2 1.2} vdda {-2.8 -0.8} gin {3.65 4.35} rep_gate {-4.35 -3.65}}
set n_lines {rep {1.5 2.1} mid {0.3 0.9} foot {-1.1 -0.3} rfoot {-2.3 -1.5} gin {-4.35 -3.65}}
set f_lines {foot {1.6 2.8} rfoot {0.2 1.4} agnd {-2.8 -0.8} en {3.05 3.85} en_replica {-3.85 -3.05}}

proc line_y {lines name y {inset 0.15}} {
    lassign [dict get $lines $name] low high
    return [list [expr {$y + $low + $inset}] [expr {$y + $high - $inset}]]
}

proc line {lines name y x1 x2} {
    lassign [dict get $lines $name] low high
    rect m2 $x1 [expr {$y + $low}] $x2 [expr {$y + $high}]
}

# a riser in m3 from one line to another, with via2 on each line named
proc riser {x y1 y2 args} {
    rect m3 [expr {$x - 0.3}] [expr {min($y1, $y2)}] [expr {$x + 0.3}] [expr {max($y1, $y2)}]
    foreach {low high} $args {
        via_at via2 $x $low $high
    }
}

# Pull-up row: MP1 (A) and the replica's MPR (B) in two-finger units on one
# diffusion, VDDA on the shared strips, a dummy unit at each end. A gates are
# taken up to GIN, B gates down to the REP line shared with the next row.
set y $pull_up_y
set units [concat D $inverter_pattern D]
set last [expr {[llength $units] - 1}]
set full [list [expr {$y - 2.85}] [expr {$y + 2.85}]]
set upper [list $y [expr {$y + 2.85}]]
set p_mid_left {}
for {set i 0} {$i <= $last} {incr i} {
    set c [expr {$rows_x + ($i - $last / 2.0) * $unit_pitch}]
    set left [expr {$c - $unit_pitch / 2}]
    set right [expr {$c + $unit_pitch / 2}]
    place $p_unit $c $y
    strap $left {*}$full {*}[line_y $p_lines vdda $y]
    switch [lindex $units $i] {
        D {
            strap $c {*}$full {*}[line_y $p_lines vdda $y]
            if {$i == 0} {
                tie_dummy [expr {$left - 0.085}] [expr {$y - $p_pad - 0.115}] [expr {$c + 0.085}] [expr {$y + $p_pad + 0.115}]
                tie_dummy [expr {$left - 0.085}] [expr {$y + $p_pad - 0.115}] [expr {$c + 0.385}] [expr {$y + $p_pad + 0.115}]
            } else {
                strap $right {*}$full {*}[line_y $p_lines vdda $y]
                tie_dummy [expr {$c - 0.085}] [expr {$y - $p_pad - 0.115}] [expr {$right + 0.085}] [expr {$y + $p_pad + 0.115}]
                tie_dummy [expr {$c - 0.385}] [expr {$y - $p_pad - 0.115}] [expr {$right + 0.085}] [expr {$y - $p_pad + 0.115}]
            }
        }
        A {
            join_gates $c $y [expr {$finger / 2.0}] $p_pad
            strap $c {*}$upper {*}[line_y $p_lines mid $y]
            if {$p_mid_left eq {}} {set p_mid_left [expr {$c - 0.3}]}
            gate_via [expr {$c + 0.24}] [expr {$y + $p_pad}] [expr {$y + 4.0}]
            pad_area [expr {$c - 0.24}] [expr {$y - $p_pad}] -1
        }
        B {
            join_gates $c $y [expr {$finger / 2.0}] $p_pad
            strap $c {*}$upper {*}[line_y $p_lines rep $y]
            gate_via [expr {$c - 0.24}] [expr {$y - $p_pad}] [expr {$y - 4.0}]
            pad_area [expr {$c + 0.24}] [expr {$y + $p_pad}] 1
        }
    }
}
set p_left [expr {$rows_x - ($last + 1) / 2.0 * $unit_pitch}]
set p_right [expr {$rows_x + ($last + 1) / 2.0 * $unit_pitch}]

# Inverter row: MN1 (A) and the replica's MNR (B) as two-finger islands, since
# their sources differ (FOOT and RFOOT). Each island's drain is its centre
# strip, so MID and REP have half the strip of one-finger islands, and half
# their drain junction. Dummy islands at the ends are tied to FOOT.
set y $inverter_y
set units [concat D $island_pattern D]
set last [expr {[llength $units] - 1}]
set strip_half [expr {$n_finger / 2 - 0.15}]
set full [list [expr {$y - $strip_half}] [expr {$y + $strip_half}]]
set upper [list $y [expr {$y + $strip_half}]]
set n_mid_left {}
for {set i 0} {$i <= $last} {incr i} {
    set c [expr {$rows_x + ($i - $last / 2.0) * $island_pitch}]
    set sources [list [expr {$c - 0.48}] [expr {$c + 0.48}]]
    place $n_island $c $y
    switch [lindex $units $i] {
        D {
            foreach x $sources {
                strap $x {*}$full
            }
            strap $c {*}$full {*}[line_y $n_lines foot $y]
            tie_dummy [expr {$c - 0.565}] [expr {$y - $island_pad - 0.115}] [expr {$c + 0.565}] [expr {$y + $island_pad + 0.115}]
        }
        A {
            join_gates $c $y [expr {$n_finger / 2.0}] $island_pad
            foreach x $sources {
                strap $x {*}$full {*}[line_y $n_lines foot $y]
            }
            strap $c {*}$upper {*}[line_y $n_lines mid $y]
            if {$n_mid_left eq {}} {set n_mid_left [expr {$c - 0.3}]}
            gate_via [expr {$c - 0.24}] [expr {$y - $island_pad}] [expr {$y - 4.0}]
            pad_area [expr {$c + 0.24}] [expr {$y + $island_pad}] 1
        }
        B {
            join_gates $c $y [expr {$n_finger / 2.0}] $island_pad
            foreach x $sources {
                strap $x {*}$full {*}[line_y $n_lines rfoot $y]
            }
            strap $c {*}$upper {*}[line_y $n_lines rep $y]
            # up to the pull-ups' REP gate line, which lies 4 um above
            gate_via [expr {$c + 0.24}] [expr {$y + $island_pad}] [expr {$y + 4.0}]
            pad_area [expr {$c - 0.24}] [expr {$y - $island_pad}] -1
        }
    }
}
set n_left [expr {$rows_x - ($last / 2.0) * $island_pitch - 0.8}]
set n_right [expr {$rows_x + ($last / 2.0) * $island_pitch + 0.8}]

# Footer row: MNF (A) and the replica's MNFR (B) in four-finger units on one
# diffusion, AGND on the shared strips, a two-finger dummy at each end
set y $footer_y
set units [concat D $footer_pattern D]
set last [expr {[llength $units] - 1}]
set full [list [expr {$y - 2.85}] [expr {$y + 2.85}]]
set unit_step [expr {$footer_fingers * 0.48}]
set f_first [expr {$rows_x - ([llength $footer_pattern] - 1) / 2.0 * $unit_step}]
for {set i 0} {$i <= $last} {incr i} {
    set kind [lindex $units $i]
    if {$i == 0} {
        set c [expr {$f_first - $unit_step / 2 - 0.48}]
    } elseif {$i == $last} {
        set c [expr {$f_first + ($i - 2) * $unit_step + $unit_step / 2 + 0.48}]
    } else {
        set c [expr {$f_first + ($i - 1) * $unit_step}]
    }
    if {$kind eq "D"} {
        place $n_dummy $c $y
        set left [expr {$c - 0.48}]
        set right [expr {$c + 0.48}]
        strap $c {*}$full {*}[line_y $f_lines agnd $y]
        if {$i == 0} {
            strap $left {*}$full {*}[line_y $f_lines agnd $y]
            tie_dummy [expr {$left - 0.085}] [expr {$y - $n_pad - 0.115}] [expr {$c + 0.085}] [expr {$y + $n_pad + 0.115}]
            tie_dummy [expr {$left - 0.085}] [expr {$y + $n_pad - 0.115}] [expr {$c + 0.385}] [expr {$y + $n_pad + 0.115}]
        } else {
            strap $right {*}$full {*}[line_y $f_lines agnd $y]
            tie_dummy [expr {$c - 0.085}] [expr {$y - $n_pad - 0.115}] [expr {$right + 0.085}] [expr {$y + $n_pad + 0.115}]
            tie_dummy [expr {$c - 0.385}] [expr {$y - $n_pad - 0.115}] [expr {$right + 0.085}] [expr {$y - $n_pad + 0.115}]
        }
        continue
    }
    place $n_footer $c $y
    set net [expr {$kind eq "A" ? "foot" : "rfoot"}]
    set k 0
    foreach x [strips $c $footer_fingers] {
        if {$k % 2} {
            strap $x {*}$full {*}[line_y $f_lines $net $y]
        } else {
            strap $x {*}$full {*}[line_y $f_lines agnd $y]
        }
        incr k
    }

    # gates: A units up to the EN line, B units down to a line of their own
    join_gates $c $y [expr {$finger / 2.0}] $n_pad $footer_fingers
    set top_pads [list [expr {$c - 0.24}] [expr {$c + 0.72}]]
    set bottom_pads [list [expr {$c - 0.72}] [expr {$c + 0.24}]]
    rect m1 [expr {$c - 0.385}] [expr {$y + $n_pad - 0.115}] [expr {$c + 0.865}] [expr {$y + $n_pad + 0.115}]
    rect m1 [expr {$c - 0.865}] [expr {$y - $n_pad - 0.115}] [expr {$c + 0.385}] [expr {$y - $n_pad + 0.115}]
    if {$kind eq "A"} {
        foreach x $top_pads {
            strap_via $x [expr {$y + $n_pad - 0.13}] [expr {$y + $n_pad + 0.13}]
        }
    } else {
        foreach x $bottom_pads {
            strap_via $x [expr {$y - $n_pad - 0.13}] [expr {$y - $n_pad + 0.13}]
        }
    }
}
set f_left [expr {$f_first - $unit_step / 2 - 0.96}]
set f_right [expr {$f_first + ([llength $footer_pattern] - 0.5) * $unit_step + 0.96}]

set u_first $f_first
set u_last [expr {$f_first + ([llength $footer_pattern] - 1) * $unit_step}]

# row lines
set y $pull_up_y
foreach net {rep vdda} {
    line $p_lines $net $y [expr {$p_left - 0.2}] [expr {$p_right + 0.2}]
}
line $p_lines mid $y $p_mid_left [expr {$mid_riser_x + 0.3}]
line $p_lines gin $y [expr {$rows_x - 2.5}] [expr {$rows_x + 2.0}]
line $p_lines rep_gate $y [expr {$rows_x - 2.1}] [expr {$rows_x + 2.8}]
foreach net {rep foot rfoot} {
    line $n_lines $net $inverter_y $n_left $n_right
}
line $n_lines mid $inverter_y $n_mid_left [expr {$mid_riser_x + 0.3}]
line $n_lines gin $inverter_y [expr {$rows_x - 2.8}] [expr {$rows_x + 2.4}]
foreach net {foot rfoot agnd} {
    line $f_lines $net $footer_y [expr {$f_left - 0.2}] [expr {$f_right + 0.2}]
}

# risers between the rows
riser $gin_x [expr {$inverter_y - 4.35}] [expr {$pull_up_y + 4.35}] \
    {*}[line_y $n_lines gin $inverter_y] {*}[line_y $p_lines gin $pull_up_y]
riser $rep_x [expr {$inverter_y + 1.5}] [expr {$pull_up_y + 1.4}] \
    {*}[line_y $n_lines rep $inverter_y] {*}[line_y $p_lines rep_gate $pull_up_y] {*}[line_y $p_lines rep $pull_up_y]
riser $foot_x [expr {$footer_y + 1.6}] [expr {$inverter_y - 0.3}] \
    {*}[line_y $f_lines foot $footer_y] {*}[line_y $n_lines foot $inverter_y]
riser $rfoot_x [expr {$footer_y + 0.2}] [expr {$inverter_y - 1.5}] \
    {*}[line_y $f_lines rfoot $footer_y] {*}[line_y $n_lines rfoot $inverter_y]

# second inverter, MID's hold-up and the divider switch, right of the pairs
set x2 [expr {$rows_x + 6.5}]           ;# MP2 over MN2, OUT between them in m3
set x3 [expr {$rows_x + 8.8}]           ;# MPU over MRD
set en_x [expr {$rows_x + 11.0}]
set rdf_x [expr {$rows_x + 10.0}]
set agnd_right_x [expr {$rows_x + 7.6}]

# MP2: sources down to VDDA, drain up to OUT, gate up to the MID line above
set y $pull_up_y
place $second_up $x2 $y
foreach x [strips $x2 2] net {vdda out vdda} {
    if {$net eq "vdda"} {
        strap $x [expr {$y - 1.9}] [expr {$y + 1.9}] [expr {$y - 1.85}] [expr {$y - 1.05}]
    } else {
        strap $x [expr {$y - 1.9}] [expr {$y + 1.9}] [expr {$y + 1.2}] [expr {$y + 1.8}]
    }
}
join_gates $x2 $y 2.0 2.32
gate_via [expr {$x2 + 0.24}] [expr {$y + 2.32}] [expr {$y + 4.0}]
pad_area [expr {$x2 - 0.24}] [expr {$y - 2.32}] -1
rect m2 [expr {$x2 - 0.3}] [expr {$y + 1.15}] [expr {$x2 + 0.3}] [expr {$y + 2.8}]
via_at via2 $x2 [expr {$y + 2.0}] [expr {$y + 2.6}]

# MPU: 1 um, so its source and drain vias sit side by side and leave in m2
# stubs, VDDA down and MID up
place $hold_up $x3 $y
strap [expr {$x3 - 0.22}] [expr {$y - 0.44}] [expr {$y + 0.44}] [expr {$y - 0.44}] [expr {$y - 0.18}]
strap [expr {$x3 + 0.22}] [expr {$y - 0.44}] [expr {$y + 0.44}] [expr {$y + 0.18}] [expr {$y + 0.44}]
rect m2 [expr {$x3 - 0.35}] [expr {$y - 0.9}] [expr {$x3 - 0.09}] [expr {$y - 0.13}]
rect m2 [expr {$x3 + 0.09}] [expr {$y + 0.13}] [expr {$x3 + 0.35}] [expr {$y + 4.35}]
rect m1 [expr {$x3 - 0.145}] [expr {$y + 0.705}] [expr {$en_x + 0.2}] [expr {$y + 0.935}]
pad_area $x3 [expr {$y - 0.82}] -1
via_at via1 $en_x [expr {$y + 0.69}] [expr {$y + 0.95}]
via_at via2 $en_x [expr {$y + 0.66}] [expr {$y + 0.98}]

# P-side lines: MID from its riser to MP2's gate and MPU's drain,
# VDDA on to MP2 and MPU
rect m2 [expr {$mid_riser_x - 0.3}] [expr {$y + 3.65}] [expr {$x3 + 0.35}] [expr {$y + 4.35}]
rect m2 [expr {$p_right + 0.2}] [expr {$y - 2.8}] [expr {$x3 - 0.09}] [expr {$y - 0.8}]

# MN2: source to AGND, drain to OUT, gate up to a MID line of its own
set y $inverter_y
place $second_down $x2 $y
strap [expr {$x2 - 0.22}] [expr {$y - 1.9}] [expr {$y + 1.9}] [expr {$y - 1.8}] [expr {$y - 1.2}]
strap [expr {$x2 + 0.22}] [expr {$y - 1.9}] [expr {$y + 1.9}] [expr {$y + 1.2}] [expr {$y + 1.8}]
gate_via $x2 [expr {$y + 2.275}] [expr {$y + 4.0}]
pad_area $x2 [expr {$y - 2.275}] -1
rect m2 [expr {$x2 - 0.3}] [expr {$y + 1.15}] [expr {$x2 + 0.35}] [expr {$y + 1.85}]
via_at via2 $x2 [expr {$y + 1.3}] [expr {$y + 1.7}]
rect m2 [expr {$mid_riser_x - 0.3}] [expr {$y + 3.65}] [expr {$x2 + 0.3}] [expr {$y + 4.35}]

# MRD: source to AGND, drain to RDF, gate to EN
place $divider_switch $x3 $y
strap [expr {$x3 - 0.22}] [expr {$y - 0.9}] [expr {$y + 0.9}] [expr {$y - 0.9}] [expr {$y - 0.64}]
strap [expr {$x3 + 0.22}] [expr {$y - 0.9}] [expr {$y + 0.9}] [expr {$y + 0.64}] [expr {$y + 0.9}]
rect m2 [expr {$x3 + 0.09}] [expr {$y + 0.59}] [expr {$rdf_x + 0.3}] [expr {$y + 0.95}]
via_at via2 $rdf_x [expr {$y + 0.62}] [expr {$y + 0.92}]
rect m1 [expr {$x3 - 0.145}] [expr {$y + 1.16}] [expr {$en_x + 0.2}] [expr {$y + 1.39}]
pad_area $x3 [expr {$y - 1.275}] -1
via_at via1 $en_x [expr {$y + 1.145}] [expr {$y + 1.405}]
via_at via2 $en_x [expr {$y + 1.115}] [expr {$y + 1.435}]

# AGND for MN2 and MRD, down to the footers' AGND line and the bus
rect m2 [expr {$x2 - 0.6}] [expr {$y - 2.8}] [expr {$x3 - 0.09}] [expr {$y - 0.8}]

# risers on the right: MID, OUT, EN and RDF
riser $mid_riser_x [expr {$inverter_y + 0.3}] [expr {$pull_up_y + 4.35}] \
    {*}[line_y $n_lines mid $inverter_y] [expr {$inverter_y + 3.8}] [expr {$inverter_y + 4.2}] \
    {*}[line_y $p_lines mid $pull_up_y] [expr {$pull_up_y + 3.8}] [expr {$pull_up_y + 4.2}]
riser $x2 [expr {$inverter_y + 1.25}] [expr {$pull_up_y + 2.65}]
rect m3 [expr {$en_x - 0.3}] [expr {$footer_y - 3.85}] [expr {$en_x + 0.3}] [expr {$pull_up_y + 1.03}]
riser $rdf_x [expr {$inverter_y + 0.57}] [expr {$pull_up_y + 6.0}]

# EN to both footer gate lines
foreach net {en en_replica} {
    line $f_lines $net $footer_y [expr {$u_first - 1.0}] [expr {$en_x + 0.3}]
    via_at via2 $en_x {*}[line_y $f_lines $net $footer_y]
}

# AGND bus along the bottom, m2 over a p-tap strip, and tap columns up both
# sides of the rows so that no n-diffusion is 15 um from a tap
set bus_bottom [expr {$footer_y - 5.6}]
set bus_top [expr {$footer_y - 4.6}]
set bus_middle [expr {$footer_y - 5.1}]
set tap_left [expr {$f_left - 0.8}]
set tap_right [expr {$f_right + 0.8}]
tap psc psd $tap_left [expr {$bus_middle - 0.085}] $tap_right [expr {$bus_middle + 0.085}]
area $tap_left [expr {$bus_middle - 0.085}] $tap_right [expr {$bus_middle + 0.085}]
sky130::mcon_draw
via via1 [expr {$tap_left + 0.1}] [expr {$bus_middle - 0.13}] [expr {$tap_right - 0.1}] [expr {$bus_middle + 0.13}]
foreach x [list $tap_left $tap_right] {
    tap psc psd [expr {$x - 0.085}] $bus_middle [expr {$x + 0.085}] [expr {$inverter_y + 3.0}]
}
rect m2 [expr {$tap_left - 0.3}] $bus_bottom [expr {$tap_right + 0.3}] $bus_top
foreach dx {-10 -5 0 5} {
    riser [expr {$rows_x + $dx}] $bus_bottom [expr {$footer_y - 0.8}] \
        [expr {$bus_bottom + 0.15}] [expr {$bus_top - 0.15}] {*}[line_y $f_lines agnd $footer_y]
}
riser $agnd_right_x $bus_bottom [expr {$inverter_y - 0.8}] \
    [expr {$bus_bottom + 0.15}] [expr {$bus_top - 0.15}] {*}[line_y $f_lines agnd $footer_y] \
    [expr {$inverter_y - 2.65}] [expr {$inverter_y - 0.95}]

# n-well of the pull-ups, with an n-tap strip under the VDDA bus
set well_top [expr {$pull_up_y + 5.5}]
rect nwell [expr {$p_left - 0.5}] [expr {$pull_up_y - 3.3}] [expr {$x3 + 0.8}] $well_top
set tap_y [expr {$pull_up_y + 5.1}]
tap nsc nsd [expr {$p_left - 0.1}] [expr {$tap_y - 0.085}] [expr {$x3 + 0.4}] [expr {$tap_y + 0.085}]
area [expr {$p_left - 0.1}] [expr {$tap_y - 0.085}] [expr {$x3 + 0.4}] [expr {$tap_y + 0.085}]
sky130::mcon_draw
via via1 $p_left [expr {$tap_y - 0.13}] [expr {$x3 + 0.3}] [expr {$tap_y + 0.13}]
set vdda_bus [list [expr {$pull_up_y + 4.6}] [expr {$pull_up_y + 5.6}]]
rect m2 [expr {$p_left - 0.3}] [lindex $vdda_bus 0] [expr {$x3 + 0.5}] [lindex $vdda_bus 1]
foreach x $vdda_risers {
    riser $x [expr {$pull_up_y - 2.8}] [lindex $vdda_bus 1] \
        {*}[line_y $p_lines vdda $pull_up_y] [expr {[lindex $vdda_bus 0] + 0.15}] [expr {[lindex $vdda_bus 1] - 0.15}]
}

# bias resistors above the rows: RB on GIN's riser, RX on REP's, both with
# BIAS at the top, and RD turned so that both its ends are at the top too
set resistor_top 42.6
set rb [device res_high_po_1p41 l 2]    ;# about 560 ohm: GIN lags BIAS by 0.6 ns with CC
set rx [device res_high_po_1p41 l 10]   ;# about 2.6 kohm: the offset, with RD's 9 uA
# RD snakes in eight stripes of 10.4 um, which Magic reads along its centre
# line as 79.95 um, the schematic's 80 within LVS's 1%. Stripes of 10 um
# read as 76.75 um.
set rd [device res_high_po_0p35 l 10.4 nx 8 snake 1]
set rb_y [expr {$resistor_top - 3.08}]
set rx_y [expr {$resistor_top - 7.08}]
set rd_x [expr {$rdf_x - 2.905}]
set rd_y [expr {$resistor_top - 5.2}]
place $rb $gin_x $rb_y
place $rx $rep_x $rx_y
place $rd $rd_x $rd_y 180
set bias_left [expr {$rd_x - 2.905}]

# the snake's end contacts get their mcon and m1 here
foreach x [list $bias_left $rdf_x] {
    area [expr {$x - 0.085}] [expr {$resistor_top - 2.06}] [expr {$x + 0.085}] [expr {$resistor_top - 0.1}]
    sky130::mcon_draw vert
}

# GIN and REP risers up to the lower ends of RB and RX
riser $gin_x [expr {$pull_up_y + 4.35}] [expr {$rb_y - 1.3}] [expr {$rb_y - 2.6}] [expr {$rb_y - 1.4}]
via_at via1 $gin_x [expr {$rb_y - 2.6}] [expr {$rb_y - 1.4}]
riser $rep_x [expr {$pull_up_y + 1.4}] [expr {$rx_y - 5.3}] [expr {$rx_y - 6.6}] [expr {$rx_y - 5.4}]
via_at via1 $rep_x [expr {$rx_y - 6.6}] [expr {$rx_y - 5.4}]

# RDF down its riser to MRD
via_at via1 $rdf_x [expr {$resistor_top - 1.9}] [expr {$resistor_top - 0.9}]
via_at via2 $rdf_x [expr {$resistor_top - 1.9}] [expr {$resistor_top - 0.9}]
rect m3 [expr {$rdf_x - 0.3}] [expr {$pull_up_y + 6.0}] [expr {$rdf_x + 0.3}] [expr {$resistor_top - 0.85}]

# BIAS: an m2 line over the upper ends, down in m3 to the MIM channel
set bias_x [expr {$rows_x - 5.0}]
set bias_line [list [expr {$resistor_top - 1.5}] [expr {$resistor_top - 0.3}]]
area [expr {$bias_x - 0.3}] [lindex $bias_line 0] [expr {$bias_left + 0.3}] [lindex $bias_line 1]
paint m2
foreach x [list $gin_x $rep_x $bias_left] {
    via_at via1 $x [expr {[lindex $bias_line 0] + 0.15}] [expr {[lindex $bias_line 1] - 0.15}]
}
via_at via2 $bias_x [expr {[lindex $bias_line 0] + 0.15}] [expr {[lindex $bias_line 1] - 0.15}]

# MIMs: CC (top plate GIN) over CX (IN), CU (VDDA, turned so that its bottom
# plate's contact column faces CC) over CR (REP). The m4 and m3 lines in the
# 4.2 um channel between the two rows carry GIN, REP and BIAS over to the rows.
# The lower MIMs stand 1.5 um above the AGND bus.
set cc [device cap_mim_m3_1 w 22 l 22]  ;# 1 pF coupling, 82 ohm at f0
set cx [device cap_mim_m3_1 w 18 l 18]  ;# 0.67 pF of the input match
set cu [device cap_mim_m3_1 w 22 l 22]  ;# 1 pF, BIAS follows a VDDA ramp
set cr [device cap_mim_m3_1 w 16 l 16]  ;# 0.5 pF, the replica loop's dominant pole
set upper_y 35.3
place $cc 23.93 $upper_y
place $cx 22.0 10.7
place $cu 48.43 $upper_y h
place $cr 47.0 9.7
set gin_line {22.4 23.4}
set rep_line {20.6 21.6}
set bias_channel {21.0 22.0}

# GIN: from CC's top plate down to its line and over to the GIN riser
rect m4 31.0 [lindex $gin_line 0] 33.5 24.6
area 31.0 [lindex $gin_line 0] [expr {$gin_x + 0.3}] [lindex $gin_line 1]
paint m4
via_at via3 $gin_x [expr {[lindex $gin_line 0] + 0.2}] [expr {[lindex $gin_line 1] - 0.2}]

# IN: CC's bottom plate down in m3, CX's top plate up in m4, joined by via3
rect m3 14.0 21.1 16.0 24.2
rect m4 14.0 19.4 16.0 22.1
via via3 14.2 21.3 15.8 21.9

# REP: from CR's top plate up to its line and over to the REP riser
rect m4 44.0 17.4 46.0 [lindex $rep_line 1]
area 44.0 [lindex $rep_line 0] [expr {$rep_x + 0.3}] [lindex $rep_line 1]
paint m4
via_at via3 $rep_x [expr {[lindex $rep_line 0] + 0.15}] [expr {[lindex $rep_line 1] - 0.15}]

# BIAS: CU's bottom plate down in m3 and over to its riser
rect m3 50.0 [lindex $bias_channel 0] 52.0 24.2
area 50.0 [lindex $bias_channel 0] [expr {$bias_x + 0.3}] [lindex $bias_channel 1]
paint m3
rect m3 [expr {$bias_x - 0.3}] [lindex $bias_channel 0] [expr {$bias_x + 0.3}] [lindex $bias_line 1]

# VDDA: CU's top plate over in m4 to the VDDA riser at the pull-ups' left
set vdda_line [list [expr {$pull_up_y + 4.6}] [expr {$pull_up_y + 5.6}]]
set vdda_x [lindex $vdda_risers 0]
area 59.5 [lindex $vdda_line 0] [expr {$vdda_x + 0.3}] [lindex $vdda_line 1]
paint m4
via_at via3 $vdda_x [expr {[lindex $vdda_line 0] + 0.15}] [expr {[lindex $vdda_line 1] - 0.15}]

# RT: 10 um wide, standing left of the MIMs, IN at the top and AGND at the foot
set rt [device res_generic_po w 10 l 36.2]  ;# 174 ohm termination
set rt_y 21.75
place $rt 5.5 $rt_y
set rt_top [expr {$rt_y + 19.2}]
via via1 1.0 [expr {$rt_top - 0.8}] 10.0 [expr {$rt_top + 0.8}]
via via2 1.0 [expr {$rt_top - 0.8}] 10.0 [expr {$rt_top + 0.8}]
rect m3 0.8 [expr {$rt_top - 0.9}] 12.5 [expr {$rt_top + 0.9}]
set rt_foot [expr {$rt_y - 19.2}]
via via1 1.0 [expr {$rt_foot - 0.8}] 10.0 [expr {$rt_foot + 0.8}]
rect m2 0.8 $bus_bottom 10.2 [expr {$rt_foot + 0.9}]

# AGND under the MIM columns: CX's and CR's bottom plates down to the bus
rect m2 0.8 $bus_bottom [expr {$tap_left + 0.3}] $bus_top
foreach {left right} {14.0 30.0 40.0 54.0} {
    rect m3 $left $bus_bottom $right 1.7
    via via2 [expr {$left + 0.2}] [expr {$bus_bottom + 0.2}] [expr {$right - 0.2}] [expr {$bus_top - 0.2}]
}

# ports
pin IN metal3 1.0 [expr {$rt_top - 0.8}] 3.0 [expr {$rt_top + 0.8}]
pin BIAS metal3 [expr {$bias_x - 0.3}] [expr {$pull_up_y + 8.0}] [expr {$bias_x + 0.3}] [expr {$pull_up_y + 10.0}]
pin OUT metal3 [expr {$x2 - 0.3}] [expr {$pull_up_y - 1.0}] [expr {$x2 + 0.3}] [expr {$pull_up_y + 1.0}]
pin VDDA metal4 62.0 [lindex $vdda_line 0] 64.0 [lindex $vdda_line 1]
pin AGND metal2 2.0 $bus_bottom 4.0 $bus_top
pin EN metal3 [expr {$en_x - 0.3}] [expr {$inverter_y - 3.0}] [expr {$en_x + 0.3}] [expr {$inverter_y - 1.0}]

select top cell
flatten pa_input
load pa_input
gds write pa_input.gds
quit -noprompt
