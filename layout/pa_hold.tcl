# pa_hold: the VDDA-fall detector that holds INV low, drawn with the kit's device generators
# Run from build/layout through the kit's magicrc (make layout); writes pa_hold.gds.

# drawing helpers, in um
proc area {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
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

proc pin {text layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $text c $layer
    port make
}

# bounding box of one layer in the cell being edited, in um
proc extent {layer} {
    select top cell
    select clear
    select area $layer
    set result [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $result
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
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.13}] [expr {$x2 + 0.06}] [expr {$y + 0.13}]
    for {set x $x1} {$x + 1.5 <= $x2} {set x [expr {$x + 2.0}]} {
        via via1 $x [expr {$y - 0.13}] [expr {$x + 1.5}] [expr {$y + 0.13}]
    }
}

drc off
cellname create pa_hold_placed

# Transistors of the rows: one generated cell per finger, with its gate
# contact on the outer side of its row, so every S/D strip can run straight
# into the channel between the rows. Columns: name, type, W, L, row, gate
# side, left strip, gate, right strip. A strip on the row's own supply goes
# out to the rail; the others, and every gate, drop to their net's track.
# The detector chain from MPO to MH is drawn apart, further down.
set devices {}
lappend devices MPI  pfet 1    0.15 p R ENHB    ENH     VDRV      ;# ENHB for the two holds
lappend devices MRS  pfet 2    0.15 p R MRD     ENHB    VDRV      ;# switch at the top of the reference

lappend devices MNI  nfet 0.5  0.15 n R ENHB    ENH     PGND      ;# ENHB pull-down
lappend devices MBD  nfet 0.42 0.15 n R BIASN   ENHB    PGND      ;# holds the mirror off with EN low
lappend devices MNR  nfet 0.5  0.5  n R BIASN   BIASN   PGND      ;# the bias mirror's diode
lappend devices MB   nfet 1    0.5  n R SENSE   BIASN   PGND      ;# 2x MNR, MPD's bias
lappend devices MK   nfet 1    0.15 n R SENSE   KICK    PGND      ;# holds SENSE down during a VDDA rise
lappend devices MKE1 nfet 2    0.15 n R SENSE   PK      PGND      ;# MKE, 4 um in two fingers, re-arms SENSE
lappend devices MKE2 nfet 2    0.15 n R SENSE   PK      PGND
lappend devices MKL1 nfet 0.5  20   n L KICK    VDRV    KICK_LEAK ;# KICK's slow leak; MKL2 hangs below it

# cells and their geometry: diffusion, the two S/D contacts and the gate contact
proc generate {name type w l contact} {
    global geometry cell
    set contacts [expr {$contact eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 {*}$contacts]
    load $cell($name)
    set d [string index $type 0]
    set geometry($name) [list [extent ${d}diff] [extent ${d}diffc] [extent polycont]]
}

foreach {name type w l row side left gate right} $devices {
    generate $name $type $w $l [expr {$row eq "p" ? "top" : "bottom"}]
}
generate MKL2 nfet 0.5 20 top
generate MR nfet 12 20 bottom                       ;# 12/20 as a resistor: the hold's reference
load pa_hold_placed

# Channel tracks, top to bottom: nets with drops from the pfet row above,
# then those of the nfet row and the capacitors. The last three also run
# left under the detector's nfets, which drop onto them.
set tracks {VDRV MRD ENH SENSE KICK PK VDDA PGND ENHB BIASN}
set track_pitch 0.56
set p_line 0.0
set first_track [expr {$p_line - 0.8}]
set index 0
foreach net $tracks {
    set track_y($net) [expr {$first_track - $index * $track_pitch}]
    set track_ends($net) {}
    incr index
}
set n_line [expr {$first_track - ($index - 1) * $track_pitch - 0.8}]

# a via1 from a drop onto its track, remembered for the track's length
proc tap_track {net x} {
    global track_y track_ends
    via via1 [expr {$x - 0.13}] [expr {$track_y($net) - 0.13}] [expr {$x + 0.13}] [expr {$track_y($net) + 0.13}]
    lappend track_ends($net) $x
}

# Drops from the pfet row reach down to their track, those from the nfet row
# up to theirs; where two of different nets would meet, the nfet moves on.
set p_drops {}
set pgnd_plates {}
proc clashes {x top net} {
    global p_drops
    foreach {px bottom pnet} $p_drops {
        if {$pnet ne $net && abs($px - $x) < 0.52 && $top + 0.16 > $bottom} {return 1}
    }
    return 0
}

# One finger placed with its left strip at x. Returns the right-hand end
# of its slot. Strips on the row's supply get via1 to a plate out to the
# rail; the rest drop to the channel. The gate runs along the outer side
# to a drop beside the strips.
proc finger {name type row side left gate right x rail_net rail_y {check 0}} {
    global geometry cell p_line n_line track_y p_drops placed tie reserved pgnd_plates
    lassign $geometry($name) diffusion contacts poly
    lassign $contacts cx1 cy1 cx2 cy2
    set span [expr {$cx2 - $cx1 - 0.17}]
    set strip_x [list [expr {$x + ($side eq "L" ? 0.6 : 0)}]]
    lappend strip_x [expr {[lindex $strip_x 0] + $span}]
    set drop_x [expr {$side eq "L" ? $x : [lindex $strip_x 1] + 0.6}]
    set inward [expr {$row eq "p" ? -1 : 1}]
    set line [expr {$row eq "p" ? $p_line : $n_line}]

    # where the drops would end, for the nfet row's placement
    set tied [expr {[info exists tie($name)] ? [lindex $strip_x [expr {$tie($name) eq "right"}]] : ""}]
    set ends {}
    foreach net [list $left $gate $right] sx [list [lindex $strip_x 0] $drop_x [lindex $strip_x 1]] {
        if {$net ne $rail_net || $sx == $drop_x || $sx == $tied} {
            if {[info exists track_y($net)]} {lappend ends $sx [expr {$track_y($net) + 0.13}] $net}
        }
    }
    if {$check} {
        foreach {sx top net} $ends {
            if {[clashes $sx $top $net]} {return ""}
        }
        set low [expr {min($x, [lindex $strip_x 0]) - 0.55}]
        set high [expr {max($drop_x, [lindex $strip_x 1]) + 0.55}]
        foreach column $reserved {
            if {$column > $low && $column < $high} {return ""}
        }
        return [expr {max($drop_x, [lindex $strip_x 1])}]
    }

    # the cell, its diffusion's inner edge on the row line
    set dy [expr {$row eq "p" ? $line - [lindex $diffusion 1] : $line - [lindex $diffusion 3]}]
    set dx [expr {[lindex $strip_x 0] - ($cx1 + 0.085)}]
    place $cell($name) $dx $dy
    set c1 [expr {$cy1 + $dy}]
    set c2 [expr {$cy2 + $dy}]
    set outer_end [expr {$row eq "p" ? $c2 : $c1}]
    set inner_end [expr {$row eq "p" ? $c1 : $c2}]

    foreach net [list $left $right] sx $strip_x {
        area [expr {$sx - 0.085}] $c1 [expr {$sx + 0.085}] $c2
        sky130::mcon_draw vert
        set placed($name,$net) [list $sx $c1 $c2]
        if {$net eq $rail_net} {
            set v1 [expr {$outer_end + $inward * min(0.4, $c2 - $c1)}]
            via via1 [expr {$sx - 0.13}] [expr {min($v1, $outer_end)}] [expr {$sx + 0.13}] [expr {max($v1, $outer_end)}]
            rect m2 [expr {$sx - 0.13}] $v1 [expr {$sx + 0.13}] $rail_y
            if {$row eq "n"} {lappend pgnd_plates $sx}
        }
        if {$net eq $rail_net && $sx == $tied || $net ne $rail_net && [info exists track_y($net)]} {
            rect m1 [expr {$sx - 0.115}] $inner_end [expr {$sx + 0.115}] [expr {$track_y($net) - $inward * 0.13}]
            tap_track $net $sx
            if {$row eq "p"} {lappend p_drops $sx [expr {$track_y($net) - 0.13}] $net}
        }
    }

    # gate: along the outer side, then down or up beside the strips
    lassign $poly px1 py1 px2 py2
    set py1 [expr {$py1 + $dy - 0.03}]
    set py2 [expr {$py2 + $dy + 0.03}]
    set px1 [expr {$px1 + $dx - 0.06}]
    set px2 [expr {$px2 + $dx + 0.06}]
    rect m1 [expr {min($px1, $drop_x - 0.13)}] $py1 [expr {max($px2, $drop_x + 0.13)}] $py2
    set placed($name,gate) [list $drop_x $py1 $py2 $dx $dy]
    set pad [expr {$row eq "p" ? $py2 : $py1}]
    rect m1 [expr {$drop_x - 0.13}] $pad [expr {$drop_x + 0.13}] [expr {$track_y($gate) - $inward * 0.13}]
    tap_track $gate $drop_x
    if {$row eq "p"} {lappend p_drops $drop_x [expr {$track_y($gate) - 0.13}] $gate}
    return [expr {max($drop_x, [lindex $strip_x 1])}]
}

# VDRV also has a track, for the gates tied to it, and reaches it from
# one source strip
set tie(MPI) right

# rows: the pfets left to right from x = 0, then the nfets, each moved on
# until none of its drops meets one from above
set vdrv_y 8.6                                        ;# clear of the 7.5 um fingers' gate contacts
set x 0.0
foreach {name type w l row side left gate right} $devices {
    if {$row ne "p"} continue
    set x [expr {[finger $name $type $row $side $left $gate $right $x VDRV $vdrv_y] + 0.6}]
}
set p_right $x

# MR, 12/20, stands under the small nfets, with its strips and its gate's
# drop in columns that they leave free. Its left columns lie just left of
# the pfet row's first drop.
lassign $geometry(MR) diffusion contacts poly
lassign $contacts cx1 cy1 cx2 cy2
set mr_strips [list -0.7 [expr {-0.7 + $cx2 - $cx1 - 0.17}]]
set mr_top [expr {$n_line - 3.5}]
set dx [expr {[lindex $mr_strips 0] - ($cx1 + 0.085)}]
set dy [expr {$mr_top - [lindex $diffusion 3]}]
place $cell(MR) $dx $dy
set reserved [list -1.3 {*}$mr_strips]
foreach net {MRD BIASN} sx $mr_strips {
    area [expr {$sx - 0.085}] [expr {$cy1 + $dy}] [expr {$sx + 0.085}] [expr {$cy2 + $dy}]
    sky130::mcon_draw vert
    rect m1 [expr {$sx - 0.115}] [expr {$cy2 + $dy}] [expr {$sx + 0.115}] [expr {$track_y($net) - 0.13}]
    tap_track $net $sx
}
lassign $poly px1 py1 px2 py2
rect m1 [expr {-1.3 - 0.13}] [expr {$py1 + $dy - 0.03}] [expr {$px2 + $dx + 0.06}] [expr {$py2 + $dy + 0.03}]
rect m1 [expr {-1.3 - 0.13}] [expr {$py1 + $dy - 0.03}] [expr {-1.3 + 0.13}] [expr {$track_y(VDRV) - 0.13}]
tap_track VDRV -1.3
set pgnd_y [expr {$py1 + $dy - 0.6}]

set x 0.0
foreach {name type w l row side left gate right} $devices {
    if {$row ne "n"} continue
    while {[finger $name $type $row $side $left $gate $right $x PGND $pgnd_y 1] eq ""} {
        set x [expr {$x + 0.1}]
    }
    set x [expr {[finger $name $type $row $side $left $gate $right $x PGND $pgnd_y] + 0.6}]
}
set n_right $x

# MKL2 hangs under MKL1 with its gate contacts against MKL1's, so the two
# share one VDRV strip. Its left strip goes out to PGND and its right one
# meets MKL1's over an m2 jumper: KICK_LEAK.
lassign $placed(MKL1,gate) drop_x py1 py2 dx dy
lassign $geometry(MKL1) diffusion contacts poly
lassign $geometry(MKL2) diffusion2 contacts2 poly2
set dx2 [expr {$dx + [lindex $poly 0] - [lindex $poly2 0]}]
set dy2 [expr {$dy + [lindex $poly 1] - [lindex $poly2 1]}]
place $cell(MKL2) $dx2 $dy2
lassign $contacts2 cx1 cy1 cx2 cy2
set c1 [expr {$cy1 + $dy2}]
set c2 [expr {$cy2 + $dy2}]
foreach sx [list [expr {$cx1 + 0.085 + $dx2}] [expr {$cx2 - 0.085 + $dx2}]] {
    area [expr {$sx - 0.085}] $c1 [expr {$sx + 0.085}] $c2
    sky130::mcon_draw vert
    via via1 [expr {$sx - 0.13}] $c1 [expr {$sx + 0.13}] [expr {max($c2, $c1 + 0.26)}]
}
rect m2 [expr {$cx1 + 0.085 + $dx2 - 0.13}] $c1 [expr {$cx1 + 0.085 + $dx2 + 0.13}] $pgnd_y
lassign $placed(MKL1,KICK_LEAK) sx k1 k2
via via1 [expr {$sx - 0.13}] $k1 [expr {$sx + 0.13}] [expr {max($k2, $k1 + 0.26)}]
rect m2 [expr {$sx - 0.13}] $k1 [expr {$sx + 0.13}] $c2

# The detector chain stands left of the rows with a short gap of its own
# between its pfets and nfets. FALL is charged by only a few uA, so every
# fF of wiring on it, on CASCODE or on FALL_N delays the hold (design
# note "Drawn hold too slow in a fast VDDA fall"). The pfets share the
# row line and the VDRV rail:
# MPB, MPA, MPC, then MPO and MPD on one diffusion. The nfets hang from a
# line 1.7 um below: MH, MNB, MNA under MPC, MFD and MS. FALL is one m1
# drop from MPC onto MNA's gate contact and one m1 bar to MFD and MS,
# CASCODE one m1 bar under the mirror, HOLD one m1 bar along the nfets.

# a generated finger, made once for each size and gate side
proc make {type w l pad {coverage 100}} {
    global made
    set key "$type $w $l $pad $coverage"
    if {![info exists made($key)]} {
        set contacts [expr {$pad eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 diffcov $coverage {*}$contacts]
        load $name
        set d [string index $type 0]
        set made($key) [list $name [extent ${d}diff] [extent ${d}diffc] [extent polycont]]
        load pa_hold_placed
    }
    return $made($key)
}

# strip pitch of a finger: its two S/D strips' distance
proc span {type w l pad {coverage 100}} {
    lassign [make $type $w $l $pad $coverage] name diffusion contacts
    return [expr {[lindex $contacts 2] - [lindex $contacts 0] - 0.17}]
}

# One finger with its left strip at x and the bottom or top edge of its
# diffusion on y. Returns its strips, their contact's ends, its gate and
# the m1 over its gate contact.
proc put {type w l pad x edge y {coverage 100}} {
    lassign [make $type $w $l $pad $coverage] name diffusion contacts poly
    lassign $contacts cx1 cy1 cx2 cy2
    lassign $poly px1 py1 px2 py2
    set dx [expr {$x - ($cx1 + 0.085)}]
    set dy [expr {$y - [lindex $diffusion [expr {$edge eq "bottom" ? 1 : 3}]]}]
    place $name $dx $dy
    return [dict create left $x right [expr {$cx2 - 0.085 + $dx}] \
        low [expr {$cy1 + $dy}] high [expr {$cy2 + $dy}] gate [expr {($px1 + $px2) / 2.0 + $dx}] \
        pad [list [expr {$px1 + $dx - 0.06}] [expr {$py1 + $dy - 0.03}] [expr {$px2 + $dx + 0.06}] [expr {$py2 + $dy + 0.03}]]]
}

# mcon and m1 over part of an S/D strip
proc strap {x y1 y2} {
    area [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    sky130::mcon_draw vert
}

# an S/D strip out to a supply: m1 over the end of its contact that faces
# the supply, via1, and an m2 plate to y
proc supply {x low high side y} {
    if {$side eq "up"} {
        strap $x [expr {max($low, $high - 1.5)}] $high
        via via1 [expr {$x - 0.13}] [expr {$high - 0.26}] [expr {$x + 0.13}] $high
        rect m2 [expr {$x - 0.13}] [expr {$high - 0.26}] [expr {$x + 0.13}] $y
    } else {
        strap $x $low [expr {min($high, $low + 0.7)}]
        via via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$low + 0.26}]
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$low + 0.26}]
    }
}

# an m1 drop from y onto a track
proc drop {net x y} {
    global track_y
    rect m1 [expr {$x - 0.13}] [expr {min($y, $track_y($net))}] [expr {$x + 0.13}] [expr {max($y, $track_y($net))}]
    tap_track $net $x
}

set detector_line [expr {$p_line - 1.7}]                ;# the nfets' top edge

# MPO (30/0.25, four fingers, 2x MPD for twice the current into FALL) and
# MPD (15/0.25, two fingers, near weak inversion at 10 uA): six 7.5 um
# fingers on one diffusion, MPD's two in the middle, so the mirror is
# common-centroid. The strips read VDRV CASCODE VDRV SENSE VDRV CASCODE
# VDRV. SENSE leaves from the gate bar on the right, 0.7 um left of MR's
# gate column. The S/D contacts cover only the middle 40% of each strip:
# full-length li strips faced each other across every gate and put 2 fF
# between CASCODE and VDRV, and the 2.2 um of diffusion left at each end
# adds little resistance at these currents.
set sense_x -2.0
set coverage 40
set pitch [span pfet 7.5 0.25 top $coverage]
set mirror_nets {VDRV CASCODE VDRV SENSE VDRV CASCODE VDRV}
set s0 [expr {$sense_x - 0.6 - 6 * $pitch}]
set fingers {}
for {set i 0} {$i < 6} {incr i} {
    lappend fingers [put pfet 7.5 0.25 top [expr {$s0 + $i * $pitch}] bottom $p_line $coverage]
}
set low [dict get [lindex $fingers 0] low]
set high [dict get [lindex $fingers 0] high]

# gate bar: poly and m1 across all six gate contacts, out to the SENSE drop
lassign [dict get [lindex $fingers 0] pad] gx1 gy1
lassign [dict get [lindex $fingers end] pad] - - gx2 gy2
rect poly [expr {$gx1 + 0.04}] [expr {$gy1 + 0.03 - 0.08}] [expr {$gx2 - 0.04}] [expr {$gy2 - 0.03 + 0.08}]
rect m1 $gx1 $gy1 [expr {$sense_x + 0.13}] $gy2
rect m1 [expr {$sense_x - 0.13}] $gy1 [expr {$sense_x + 0.13}] [expr {$track_y(SENSE) - 0.13}]
tap_track SENSE $sense_x

# CASCODE leaves the strips' lower ends in li to an m1 bar under the row
set cascode_y [expr {$p_line - 0.35}]
set cascode_x {}
foreach net $mirror_nets index {0 1 2 3 4 5 6} {
    set sx [expr {$s0 + $index * $pitch}]
    switch $net {
        VDRV {supply $sx $low $high up $vdrv_y}
        SENSE {
            strap $sx [expr {$high - 1.0}] $high
            rect m1 [expr {$sx - 0.115}] $high [expr {$sx + 0.115}] $gy1
        }
        CASCODE {lappend cascode_x $sx $low}
    }
}

# MPC, 2/0.15, the cascode against DIBL, beside the mirror: FALL on the
# left strip, CASCODE on the right. 2 um keeps its drain on FALL small.
set mpc [put pfet 2 0.15 top [expr {$s0 - 0.6 - [span pfet 2 0.15 top]}] bottom $p_line]
set fall_x [dict get $mpc left]
lappend cascode_x [dict get $mpc right] [dict get $mpc low]
foreach {sx top} $cascode_x {
    rect li [expr {$sx - 0.085}] [expr {$cascode_y - 0.085}] [expr {$sx + 0.085}] $top
    area [expr {$sx - 0.085}] [expr {$cascode_y - 0.085}] [expr {$sx + 0.085}] [expr {$cascode_y + 0.085}]
    sky130::mcon_draw
}
rect m1 [expr {[dict get $mpc right] - 0.145}] [expr {$cascode_y - 0.115}] \
    [expr {[lindex $cascode_x 2] + 0.145}] [expr {$cascode_y + 0.115}]

# MPA, 0.42/2, the weak pull-up of FALL_N: FALL_N on the right strip, VDRV
# on the left. It stands 0.8 um from MPC's FALL strip, since FALL_N swings
# opposite to FALL and every 0.1 fF between them counts several times.
set mpa [put pfet 0.42 2 top [expr {$fall_x - 0.8 - [span pfet 0.42 2 top]}] bottom $p_line]
supply [dict get $mpa left] [dict get $mpa low] [dict get $mpa high] up $vdrv_y
set fall_n_x [dict get $mpa right]
strap $fall_n_x [dict get $mpa low] [dict get $mpa high]

# MPB, 2/0.15, whose pull-up sets when MH takes INV, with its gate contact
# below, where FALL_N runs in m1 from MPA's strip. HOLD leaves the right
# strip in m2 over that contact, VDRV the left one.
set mpb [put pfet 2 0.15 bottom [expr {[dict get $mpa left] - 0.6 - [span pfet 2 0.15 bottom]}] bottom $p_line]
supply [dict get $mpb left] [dict get $mpb low] [dict get $mpb high] up $vdrv_y
lassign [dict get $mpb pad] x1 fall_n_y1 x2 fall_n_y2
rect m1 $x1 $fall_n_y1 [expr {$fall_n_x + 0.115}] $fall_n_y2
rect m1 [expr {$fall_n_x - 0.115}] $fall_n_y1 [expr {$fall_n_x + 0.115}] [dict get $mpa low]

# PGND for the gates of MPC and MPA: an m1 line above the short pfets,
# and a strap at the left edge down to the rail
set strap_x [expr {[dict get $mpb left] - 0.6}]
set line_y [expr {$p_line + 2.6}]
lassign [dict get $mpc pad] x1 y1 x2 y2
rect m1 [expr {$strap_x - 0.13}] $line_y $x2 [expr {$line_y + 0.26}]
rect m1 $x1 $y1 $x2 [expr {$line_y + 0.26}]
set gate [dict get $mpa gate]
lassign [dict get $mpa pad] x1 y1 x2 y2
rect m1 [expr {$gate - 0.13}] $y2 [expr {$gate + 0.13}] $line_y

# MNA, 1.5/0.15, which pulls FALL_N down once FALL passes 0.6 V, with its
# gate contact up against the FALL drop: FALL_N on the left strip, PGND on
# the right
set mna [put nfet 1.5 0.15 top [expr {$fall_x - 0.1 - [span nfet 1.5 0.15 top] / 2.0}] top $detector_line]
lassign [dict get $mna pad] pad_x1 fall_y1 pad_x2 fall_y2
set low [dict get $mna low]
set high [dict get $mna high]
rect m1 [expr {$fall_x - 0.115}] $fall_y1 [expr {$fall_x + 0.115}] [expr {$p_line + 0.36}]
strap $fall_x [expr {$p_line + 0.06}] [expr {$p_line + 0.3}]

# FALL_N leaves the foot of MNA's left strip, where MNB's gate joins it,
# and rises in m2 to MPA's strip, away from FALL's m1 around MNA's gate
# contact
set sx [dict get $mna left]
set riser_y [expr {($fall_n_y1 + $fall_n_y2) / 2.0}]
set via_y [expr {$low + 0.4}]                          ;# clear of the PGND via beside it
strap $sx $low [expr {$low + 0.7}]
via via1 [expr {$sx - 0.13}] $via_y [expr {$sx + 0.13}] [expr {$via_y + 0.26}]
rect m2 [expr {$fall_n_x - 0.13}] [expr {$via_y - 0.05}] [expr {$sx + 0.13}] [expr {$via_y + 0.31}]
rect m2 [expr {$fall_n_x - 0.13}] [expr {$via_y - 0.05}] [expr {$fall_n_x + 0.13}] [expr {$riser_y + 0.18}]
via via1 [expr {$fall_n_x - 0.13}] [expr {$riser_y - 0.13}] [expr {$fall_n_x + 0.13}] [expr {$riser_y + 0.13}]
supply [dict get $mna right] $low $high down $track_y(PGND)
lappend track_ends(PGND) [dict get $mna right]

# MFD, 0.42/0.15, holds FALL low with EN low: FALL on the left strip,
# PGND on the right, ENHB below
set mfd [put nfet 0.42 0.15 bottom [expr {[dict get $mna right] + 0.56}] top $detector_line]
set fall_ends [list [expr {$fall_x - 0.115}]]
set sx [dict get $mfd left]
strap $sx [dict get $mfd low] [dict get $mfd high]
rect m1 [expr {$sx - 0.115}] [dict get $mfd high] [expr {$sx + 0.115}] $fall_y2
supply [dict get $mfd right] [dict get $mfd low] [dict get $mfd high] down $track_y(PGND)
lappend track_ends(PGND) [dict get $mfd right]
lassign [dict get $mfd pad] x1 y1 x2 y2
drop ENHB [dict get $mfd gate] $y2

# MS, 3/0.5 (3x MB against MPO at 2x MPD, the 1.5 trip ratio) in two
# fingers on one diffusion: FALL in the middle, PGND outside, BIASN on a
# bar under both gate contacts
set pitch [span nfet 1.5 0.5 bottom]
set ms_left [expr {[dict get $mfd right] + 0.56}]
set ms [list [put nfet 1.5 0.5 bottom $ms_left top $detector_line] \
    [put nfet 1.5 0.5 bottom [expr {$ms_left + $pitch}] top $detector_line]]
set low [dict get [lindex $ms 0] low]
set high [dict get [lindex $ms 0] high]
set sx [expr {$ms_left + $pitch}]
strap $sx [expr {$high - 0.5}] $high
rect m1 [expr {$sx - 0.115}] $high [expr {$sx + 0.115}] $fall_y2
lappend fall_ends $sx
foreach sx [list $ms_left [expr {$ms_left + 2 * $pitch}]] {
    supply $sx $low $high down $track_y(PGND)
    lappend track_ends(PGND) $sx
}
lassign [dict get [lindex $ms 0] pad] x1 y1
lassign [dict get [lindex $ms 1] pad] - - x2 y2
rect m1 $x1 $y1 $x2 $y2
drop BIASN [expr {$ms_left + $pitch}] $y1

# the FALL bar at the height of MNA's gate contact
rect m1 [lindex $fall_ends 0] $fall_y1 [expr {[lindex $fall_ends end] + 0.115}] $fall_y2

# MNB, 0.42/0.15, minimum since HOLD's fall is not timed: HOLD on the
# right strip, PGND on the left; FALL_N reaches its gate from the foot of
# MNA's strip
set mnb [put nfet 0.42 0.15 bottom [expr {[dict get $mna left] - 0.56 - [span nfet 0.42 0.15 bottom]}] top $detector_line]
set sx [dict get $mnb right]
strap $sx [dict get $mnb low] [dict get $mnb high]
rect m1 [expr {$sx - 0.115}] [dict get $mnb high] [expr {$sx + 0.115}] $fall_y2
supply [dict get $mnb left] [dict get $mnb low] [dict get $mnb high] down $track_y(PGND)
lappend track_ends(PGND) [dict get $mnb left]
lassign [dict get $mnb pad] x1 y1 x2 y2
rect m1 $x1 $y1 [expr {[dict get $mna left] + 0.115}] $y2

# MH, 4/0.15 in two fingers that outdrive the input stage's MP2, with INV
# between them. HOLD is one m1 bar over both gate contacts, from MPB's
# strip, which comes down in m2, to MNB's.
set span_h [span nfet 2 0.15 top]
set mh2 [put nfet 2 0.15 top [expr {[dict get $mnb left] - 0.56 - $span_h}] top $detector_line]
set mh1 [put nfet 2 0.15 top [expr {[dict get $mh2 left] - 0.56 - $span_h}] top $detector_line]
set low [dict get $mh1 low]
set high [dict get $mh1 high]
foreach supply_x [list [dict get $mh1 left] [dict get $mh2 right]] {
    supply $supply_x $low $high down $track_y(PGND)
    lappend track_ends(PGND) $supply_x
}
set sx [dict get $mpb right]
rect m1 [expr {$sx - 0.115}] $fall_y1 [expr {[dict get $mnb right] + 0.115}] $fall_y2
strap $sx [dict get $mpb low] [expr {[dict get $mpb low] + 0.3}]
via via1 [expr {$sx - 0.13}] [dict get $mpb low] [expr {$sx + 0.13}] [expr {[dict get $mpb low] + 0.26}]
rect m2 [expr {$sx - 0.13}] [expr {$fall_y1 + 0.02}] [expr {$sx + 0.13}] [expr {[dict get $mpb low] + 0.26}]
via via1 [expr {$sx - 0.13}] [expr {$fall_y1 + 0.02}] [expr {$sx + 0.13}] [expr {$fall_y1 + 0.28}]
set inv_left [dict get $mh1 right]
set inv_right [dict get $mh2 left]
foreach sx [list $inv_left $inv_right] {strap $sx $low $high}
set inv_y [expr {$low + 0.12}]
rect m1 [expr {$inv_left - 0.115}] [expr {$inv_y - 0.18}] [expr {$inv_right + 0.115}] [expr {$inv_y + 0.18}]

# the PGND strap, with via1 onto the PGND track
rect m1 [expr {$strap_x - 0.13}] $pgnd_y [expr {$strap_x + 0.13}] [expr {$line_y + 0.26}]
tap_track PGND $strap_x
via via1 [expr {$strap_x - 0.13}] [expr {$pgnd_y - 0.13}] [expr {$strap_x + 0.13}] [expr {$pgnd_y + 0.13}]
set left [expr {$strap_x - 0.5}]

# tracks, each from its first drop to its last
proc draw_tracks {} {
    global tracks track_y track_ends
    foreach net $tracks {
        if {[llength $track_ends($net)] < 2} continue
        set ends [lsort -real $track_ends($net)]
        rect m2 [expr {[lindex $ends 0] - 0.13}] [expr {$track_y($net) - 0.13}] \
            [expr {[lindex $ends end] + 0.13}] [expr {$track_y($net) + 0.13}]
    }
}

# a via2 from an m3 finger onto its track
proc tap_track3 {net x} {
    global track_y track_ends
    via via2 [expr {$x - 0.15}] [expr {$track_y($net) - 0.14}] [expr {$x + 0.15}] [expr {$track_y($net) + 0.14}]
    lappend track_ends($net) $x
}

# A MIM capacitor at (x, y), each plate taken to its track in m3 on the
# channel's side: down from the pfet row's band, up from the nfet row's.
# Both plates leave in m4, the bottom one from the generator's strip on the
# right, and drop to m3 1.5 um past the bottom plate's edge, since other
# m3 must keep 1.2 um from the bottom plate and 1.34 um from the capacitor.
proc mim {name w x y side top_net bottom_net} {
    global track_y cell
    set cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    load $cell($name)
    set plate [extent metal3]
    set contact [extent mimcapcontact]
    set strip [extent via3]
    load pa_hold_placed
    place $cell($name) $x $y
    lassign $plate bx1 by1 bx2 by2
    lassign $contact tx1 ty1 tx2 ty2
    set top_x [expr {$x + $tx1 + 0.4}]
    set bottom_x [expr {$x + ([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
    if {$side eq "down"} {
        set inside [expr {$y + $ty1 + 0.5}]
        set drop [expr {$y + $by1 - 1.5}]
        set far -1
    } else {
        set inside [expr {$y + $ty2 - 0.5}]
        set drop [expr {$y + $by2 + 1.5}]
        set far 1
    }
    foreach net [list $top_net $bottom_net] fx [list $top_x $bottom_x] {
        rect m4 [expr {$fx - 0.2}] $inside [expr {$fx + 0.2}] [expr {$drop + $far * 0.2}]
        via via3 [expr {$fx - 0.2}] [expr {$drop - 0.2}] [expr {$fx + 0.2}] [expr {$drop + 0.2}]
        rect m3 [expr {$fx - 0.25}] [expr {$drop - $far * 0.2}] [expr {$fx + 0.25}] $track_y($net)
        tap_track3 $net $fx
    }
    return [list $top_x $bottom_x]
}

# CK and CKE stand right of the pfet row, their plates 0.9 um above its line
set cap_y [expr {$p_line + 0.9 + 3.2}]
lassign [mim CK 6 [expr {$p_right + 4.4}] $cap_y down KICK VDDA] kick_x vdda_x
lassign [mim CKE 6 [expr {$p_right + 4.4 + 9.4}] $cap_y down PK ENH] pk_x enh_x
set top_right [expr {$p_right + 4.4 + 9.4 + 4.4}]

# RKE, 0.35 x 100 um of high-po in nine legs of 11.45 um, which Magic
# extracts as 100 um, stands under the MKL pair and below CKE, to keep PK
# short. PK leaves its upper end in m3. The guard ring's lower side lies
# on the PGND rail's tap, and the lower end drops onto the tap's m1.
set mkl_left [lindex $placed(MKL1,KICK) 0]
set cell(RKE) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 11.45 nx 9 snake 1]
load $cell(RKE)
lassign [extent psubdiffcont] rx1 ry1 rx2 ry2
lassign [extent xpolycontact] ex1 ey1 ex2 ey2
load pa_hold_placed
set rke_x [expr {$mkl_left - $rx1}]
set rke_y [expr {$pgnd_y - ($ry1 + 0.085)}]
place $cell(RKE) $rke_x $rke_y
set low_x [expr {$rke_x + $ex1 + 0.175}]
area [expr {$low_x - 0.085}] [expr {$rke_y + $ey1 + 0.1}] [expr {$low_x + 0.085}] [expr {$rke_y + $ey1 + 2.06}]
sky130::mcon_draw vert
rect m1 [expr {$low_x - 0.115}] $pgnd_y [expr {$low_x + 0.115}] [expr {$rke_y + $ey1 + 0.5}]
set high_x [expr {$rke_x + $ex2 - 0.175}]
area [expr {$high_x - 0.085}] [expr {$rke_y + $ey2 - 2.06}] [expr {$high_x + 0.085}] [expr {$rke_y + $ey2 - 0.1}]
sky130::mcon_draw vert
via via1 [expr {$high_x - 0.13}] [expr {$rke_y + $ey2 - 0.6}] [expr {$high_x + 0.13}] [expr {$rke_y + $ey2 - 0.1}]
via via2 [expr {$high_x - 0.15}] [expr {$rke_y + $ey2 - 0.6}] [expr {$high_x + 0.15}] [expr {$rke_y + $ey2 - 0.1}]
rect m3 [expr {$high_x - 0.25}] [expr {$rke_y + $ey2 - 0.6}] [expr {$high_x + 0.25}] $track_y(PK)
tap_track3 PK $high_x

# CD lies over the MKL pair, right of RKE and 1 um clear of its PK finger
set cd_x [expr {$rke_x + $rx2 + 1.0 + 8.93}]
set cd_y [expr {$n_line - 0.3 - 8.2}]
lassign [mim CD 16 $cd_x $cd_y up SENSE VDDA] sense_x vdda2_x
set bottom_right [expr {$cd_x + 8.93 + 0.3}]

# supply rails in m2 over their taps, and the pfets' n-well
rect m2 $left [expr {$vdrv_y - 0.6}] $p_right [expr {$vdrv_y + 0.6}]
tap nsc nsd [expr {$left + 0.3}] [expr {$p_right - 0.3}] $vdrv_y
rect nwell [expr {$left - 0.1}] [expr {$p_line - 0.6}] [expr {$p_right + 0.1}] [expr {$vdrv_y + 0.6}]
set right [expr {max($n_right, $bottom_right, $top_right)}]
rect m2 $left [expr {$pgnd_y - 0.6}] $right [expr {$pgnd_y + 0.6}]
tap psc psd [expr {$left + 0.3}] [expr {$right - 0.3}] $pgnd_y

# A second substrate tap between the small nfets and MR, out to the left
# edge under the detector, keeps every nfet within 15 um of a tap. Its m1
# stops short of MR's columns and meets PGND where the nfets' source plates
# and the detector's strap cross it.
set mid_tap [expr {$n_line - 2.9}]
area [expr {$left + 0.3}] [expr {$mid_tap - 0.085}] [expr {$n_right - 0.3}] [expr {$mid_tap + 0.085}]
paint psc
box grow e 0.12um
box grow w 0.12um
paint psd
area [expr {$left + 0.3}] [expr {$mid_tap - 0.085}] [expr {$n_right - 0.3}] [expr {$mid_tap + 0.085}]
box grow e 0.08um
box grow w 0.08um
paint li
set from [expr {$left + 0.3}]
foreach column [concat [lsort -real $reserved] [expr {$n_right + 0.35}]] {
    set to [expr {$column - 0.65}]
    if {$to - $from > 0.5} {
        area $from [expr {$mid_tap - 0.085}] $to [expr {$mid_tap + 0.085}]
        sky130::mcon_draw
        foreach sx $pgnd_plates {
            if {$sx > $from + 0.2 && $sx < $to - 0.2} {
                via via1 [expr {$sx - 0.13}] [expr {$mid_tap - 0.13}] [expr {$sx + 0.13}] [expr {$mid_tap + 0.13}]
            }
        }
    }
    set from [expr {$column + 0.65}]
}

draw_tracks

# ports
pin INV metal1 $inv_left [expr {$inv_y - 0.18}] $inv_right [expr {$inv_y + 0.18}]
pin VDDA metal3 [expr {$vdda_x - 0.25}] [expr {$track_y(VDDA) + 0.5}] [expr {$vdda_x + 0.25}] [expr {$track_y(VDDA) + 1.5}]
pin ENH metal3 [expr {$enh_x - 0.25}] [expr {$track_y(ENH) + 0.5}] [expr {$enh_x + 0.25}] [expr {$track_y(ENH) + 1.5}]
pin VDRV metal2 $left [expr {$vdrv_y - 0.6}] [expr {$left + 2.0}] [expr {$vdrv_y + 0.6}]
pin PGND metal2 $left [expr {$pgnd_y - 0.6}] [expr {$left + 2.0}] [expr {$pgnd_y + 0.6}]

# The cells are flattened into pa_hold before the GDS is written, as in pa_core.
select top cell
flatten pa_hold
load pa_hold
gds write pa_hold.gds
quit -noprompt
