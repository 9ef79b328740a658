# pa_enable_drv: the enable's VDRV part and the driver rail's header, drawn with the kit's device generators
# Run from build/layout through the kit's magicrc (make layout); writes pa_enable_drv.gds.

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

# m1 over an S/D strip from y1 to y2, with via1 to the strip above it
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

# via1 centred on a point
proc drop {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# header sizes
set rows 6                      ;# 6 x 200 x 5 um = 6000 um, as high as CY and the logic beside it
set fingers 200                 ;# 5 um fingers, as the schematic's W/nf
set finger_pitch 0.48
set pitch 7.0                   ;# a 1.6 um gate strip between rows, shared by both
set stripes 10                  ;# m3 and m4 columns, VDRV and VDRVG in turn
set stripe_pitch 9.6            ;# S/D current runs at most 7 um in m2
set stripe_half 2.5             ;# 25 um of m3 and m4 a net across the rows

drc off
cellname create pa_enable_drv_placed
load pa_enable_drv_placed

# header MHD: pfet_01v8_hvt rows centred on x = 0, row 0 at y = 0. Every
# finger's poly is contacted at one end, top and bottom in turn.
set header [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_hvt \
    w 5 l 0.15 nf $fingers guard 0 viasrc 0 viadrn 0]
load pa_enable_drv_placed
set row_half [expr {$fingers * $finger_pitch / 2 + 0.145}]  ;# centre to diffusion edge
set top_y 0.0
set bottom_y [expr {-($rows - 1) * $pitch}]
for {set row 0} {$row < $rows} {incr row} {
    place $header 0 [expr {-$row * $pitch}]
}

# S/D straps: even strips (the outer ones too) are sources on VDRV, strapped
# to an m2 strip on the lower half of the row; odd strips are drains on
# VDRVG, strapped to an m2 strip on the upper half
set strip_right [expr {$fingers * $finger_pitch / 2}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {($i - $fingers / 2) * $finger_pitch}]
        if {$i % 2} {
            strap $x [expr {$y - 2.35}] [expr {$y + 2.35}] [expr {$y + 0.4}] [expr {$y + 2.3}]
        } else {
            strap $x [expr {$y - 2.35}] [expr {$y + 2.35}] [expr {$y - 2.3}] [expr {$y - 0.4}]
        }
    }
    rect m2 [expr {-$strip_right - 0.2}] [expr {$y + 0.35}] [expr {$strip_right + 0.2}] [expr {$y + 2.35}]
    rect m2 [expr {-$strip_right - 0.2}] [expr {$y - 2.35}] [expr {$strip_right + 0.2}] [expr {$y - 0.35}]
}

# gate: m1 strips over the poly contacts above the top row, between every
# two rows and below the bottom row, joined by a spine on the left
set spine [list [expr {-$row_half - 1.9}] [expr {-$row_half - 0.4}]]
set gate_right [expr {$strip_right - 0.1}]
rect m1 [lindex $spine 0] [expr {$top_y + 2.705}] $gate_right [expr {$top_y + 3.2}]
rect m1 [lindex $spine 0] [expr {$bottom_y - 3.2}] $gate_right [expr {$bottom_y - 2.705}]
for {set row 1} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch}]
    rect m1 [lindex $spine 0] [expr {$y + 2.705}] $gate_right [expr {$y + $pitch - 2.705}]
}
rect m1 [lindex $spine 0] [expr {$bottom_y - 3.2}] [lindex $spine 1] [expr {$top_y + 3.2}]

# n-well taps: a strip above, below and between the rows, under the gate
# strips, so no p-diffusion is 15 um from a tap. They reach VDRV in li
# through a tap column on the right, which rises to a VDRV stripe.
set tap_x [expr {$row_half + 0.75}]
set tap_top [expr {$top_y + $pitch / 2}]
set tap_bottom [expr {$bottom_y - $pitch / 2}]
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$tap_top - $row * $pitch}]
    tap nsc nsd [expr {-$row_half - 0.1}] [expr {$y - 0.085}] $tap_x [expr {$y + 0.085}]
}
tap nsc nsd [expr {$tap_x - 0.085}] $tap_bottom [expr {$tap_x + 0.085}] $tap_top
area [expr {$tap_x - 0.085}] [expr {$tap_bottom + 0.2}] [expr {$tap_x + 0.085}] [expr {$tap_top - 0.2}]
sky130::mcon_draw vert
rect m1 [expr {$tap_x - 0.4}] [expr {$tap_bottom + 0.1}] [expr {$tap_x + 0.4}] [expr {$tap_top - 0.1}]
rect m2 [expr {$tap_x - 0.4}] [expr {$tap_bottom + 0.1}] [expr {$tap_x + 0.4}] [expr {$tap_top - 0.1}]
for {set y [expr {$tap_bottom + 0.3}]} {$y + 1.5 < $tap_top} {set y [expr {$y + 2.0}]} {
    via via1 [expr {$tap_x - 0.3}] $y [expr {$tap_x + 0.3}] [expr {$y + 1.5}]
    via via2 [expr {$tap_x - 0.3}] $y [expr {$tap_x + 0.3}] [expr {$y + 1.5}]
}

set well_left [expr {[lindex $spine 0] - 0.55}]
set well_right [expr {$tap_x + 0.6}]
set well_top [expr {$tap_top + 0.6}]
set well_bottom [expr {$tap_bottom - 0.6}]
rect nwell $well_left $well_bottom $well_right $well_top

# PGND ring of p-taps around the well, li and m1 all round. It is drawn as
# four tap strips: the kit's guard_ring paints the substrate type over the
# area round the ring and would take the well away.
set ring_left [expr {$well_left - 0.7}]
set ring_right [expr {$well_right + 0.7}]
set ring_top [expr {$well_top + 0.7}]
set ring_bottom [expr {$well_bottom - 0.7}]
foreach y [list $ring_top $ring_bottom] {
    tap psc psd [expr {$ring_left - 0.085}] [expr {$y - 0.085}] [expr {$ring_right + 0.085}] [expr {$y + 0.085}]
    via mcon [expr {$ring_left - 0.085}] [expr {$y - 0.085}] [expr {$ring_right + 0.085}] [expr {$y + 0.085}]
}
foreach x [list $ring_left $ring_right] {
    tap psc psd [expr {$x - 0.085}] [expr {$ring_bottom - 0.085}] [expr {$x + 0.085}] [expr {$ring_top + 0.085}]
    via mcon [expr {$x - 0.085}] [expr {$ring_bottom + 0.5}] [expr {$x + 0.085}] [expr {$ring_top - 0.5}]
    rect m1 [expr {$x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$x + 0.2}] [expr {$ring_top + 0.2}]
}
foreach y [list $ring_top $ring_bottom] {
    rect m1 [expr {$ring_left - 0.2}] [expr {$y - 0.2}] [expr {$ring_right + 0.2}] [expr {$y + 0.2}]
}

# VDRV and VDRVG: m3 and m4 stripes across the rows, each with via2 and via3
# onto its own half of every row, so that no S/D current runs more than half
# a stripe pitch in m2. VDRV stripes rise to a bus along the top and VDRVG
# stripes fall to one along the bottom; the taper and the final inverter
# draw tens of mA peak through them.
set vdrv_bus [list [expr {$ring_top - 0.8}] [expr {$ring_top + 3.2}]]
set vdrvg_bus [list [expr {$ring_bottom - 3.2}] [expr {$ring_bottom + 0.8}]]
set stripe_gap 0.8                                  ;# stripe end to the other net's bus
for {set j 0} {$j < $stripes} {incr j} {
    set x [expr {($j - ($stripes - 1) / 2.0) * $stripe_pitch}]
    if {$j % 2} {
        set low [lindex $vdrvg_bus 0]
        set high [expr {[lindex $vdrv_bus 0] - $stripe_gap}]
        set half {0.5 2.2}
    } else {
        set low [expr {[lindex $vdrvg_bus 1] + $stripe_gap}]
        set high [lindex $vdrv_bus 1]
        set half {-2.2 -0.5}
    }
    foreach layer {m3 m4} {
        rect $layer [expr {$x - $stripe_half}] $low [expr {$x + $stripe_half}] $high
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {-$row * $pitch}]
        foreach kind {via2 via3} {
            via $kind [expr {$x - $stripe_half + 0.2}] [expr {$y + [lindex $half 0]}] \
                [expr {$x + $stripe_half - 0.2}] [expr {$y + [lindex $half 1]}]
        }
    }
}
set last_stripe [expr {(($stripes - 1) / 2.0) * $stripe_pitch + $stripe_half}]

# the tap column's own VDRV stripe
foreach layer {m3 m4} {
    rect $layer [expr {$tap_x - 0.75}] [expr {[lindex $vdrvg_bus 1] + $stripe_gap}] [expr {$tap_x + 0.75}] [lindex $vdrv_bus 1]
}
for {set y [expr {$tap_bottom + 0.3}]} {$y + 1.5 < $tap_top} {set y [expr {$y + 2.0}]} {
    via via3 [expr {$tap_x - 0.55}] $y [expr {$tap_x + 0.55}] [expr {$y + 1.5}]
}

# enable logic, RY, RH and CY, left of the header

# rows of the logic, bottom to top: PGND tap, nfets hanging from n_top, the
# gate channel, pfets standing on p_bottom, VDRV tap
set pgnd_y -6.4                           ;# RY's 14.4 um below the top of the VDRV bus
set n_top [expr {$pgnd_y + 2.8}]          ;# 2 um of MN4 and MNG above 0.8 um to the tap
set p_bottom [expr {$pgnd_y + 4.8}]       ;# a 2 um channel for the gate bars and stubs
set channel_y [expr {$pgnd_y + 3.8}]
set vdrv_y [expr {$pgnd_y + 9.6}]         ;# 0.8 um above the 4 um MP4
set column_pitch 1.6

proc nmos {width x} {
    global n_top nmos_cells
    if {![info exists nmos_cells($width)]} {
        set nmos_cells($width) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
            w $width l 0.15 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    load pa_enable_drv_placed
    place $nmos_cells($width) $x [expr {$n_top - $width / 2.0 + 0.155}]
}

proc pmos {model width x} {
    global p_bottom pmos_cells
    if {![info exists pmos_cells($model,$width)]} {
        set pmos_cells($model,$width) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $width l 0.15 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    }
    load pa_enable_drv_placed
    place $pmos_cells($model,$width) $x [expr {$p_bottom + $width / 2.0 - 0.18}]
}

# sources in li to the tap strips, gate pads joined across the channel
proc column {x n_width p_width {p_model pfet_01v8}} {
    global pgnd_y vdrv_y n_top p_bottom
    nmos $n_width $x
    pmos $p_model $p_width $x
    rect li [expr {$x - 0.305}] $pgnd_y [expr {$x - 0.135}] [expr {$n_top - $n_width + 0.1}]
    rect li [expr {$x - 0.305}] [expr {$p_bottom + $p_width - 0.1}] [expr {$x - 0.135}] $vdrv_y
    rect li [expr {$x - 0.165}] [expr {$n_top + 0.19}] [expr {$x + 0.165}] [expr {$p_bottom - 0.235}]
}

proc gate_stub {x} {
    global channel_y
    rect li [expr {$x - 0.765}] [expr {$channel_y - 0.085}] [expr {$x - 0.165}] [expr {$channel_y + 0.085}]
    via mcon [expr {$x - 0.685}] [expr {$channel_y - 0.085}] [expr {$x - 0.515}] [expr {$channel_y + 0.085}]
}

proc drain {x which width} {
    global n_top p_bottom
    if {$which eq "n"} {
        set y1 [expr {$n_top - $width}]
        set y2 $n_top
    } else {
        set y1 $p_bottom
        set y2 [expr {$p_bottom + $width}]
    }
    area [expr {$x + 0.135}] $y1 [expr {$x + 0.305}] $y2
    sky130::mcon_draw vert
}

proc drain_strap {x n_width p_width} {
    global n_top p_bottom
    drain $x n $n_width
    drain $x p $p_width
    rect m1 [expr {$x + 0.105}] $n_top [expr {$x + 0.335}] $p_bottom
}

proc channel {x1 x2} {
    global channel_y
    rect m1 $x1 [expr {$channel_y - 0.115}] $x2 [expr {$channel_y + 0.115}]
}

# left column: RH next to the ring, then RY, then the logic; CY below them
set rh_x [expr {$ring_left - 2.3}]
set ry_x [expr {$rh_x - 0.95 - 1.0 - 3.855}]
set logic_right [expr {$ry_x - 3.855 - 1.0}]
set drive_x [expr {$logic_right - 0.8}]             ;# MPG/MNG: ENH to HGD, the header's gate
set end_x [expr {$drive_x - $column_pitch}]         ;# MP4/MN4: YB to END, about 60 fF of taper gate
set read_x [expr {$end_x - $column_pitch}]          ;# MP3/MN3: Y to YB
set split_x [expr {$read_x - $column_pitch}]        ;# MPY/MNY: AB to YR and Y
set enh_x [expr {$split_x - $column_pitch}]         ;# MPH/MNH: AB to ENH
set input_x [expr {$enh_x - $column_pitch}]         ;# MPI/MNI: ENA to AB
set logic_left [expr {$input_x - 1.2}]

# the input pfet is high-Vt, since ENA may sit 0.36 V below VDRV
column $input_x 1 1 pfet_01v8_hvt
column $enh_x 1 2
column $split_x 1 1
column $read_x 1 1
column $end_x 2 4
column $drive_x 2 2

# ENA in from the left
gate_stub $input_x
channel $logic_left [expr {$input_x - 0.5}]

# AB to the ENH column, whose gate li runs on to the split column
drain_strap $input_x 1 1
gate_stub $enh_x
channel [expr {$input_x + 0.2}] [expr {$enh_x - 0.5}]
rect li [expr {$enh_x - 0.2}] [expr {$channel_y - 0.085}] [expr {$split_x + 0.1}] [expr {$channel_y + 0.085}]
drain_strap $enh_x 1 2

# the split column: Y from the nfet, up into the channel to MP3/MN3; YR
# from the pfet, out in m2 to RY
drain $split_x p 1
drain $split_x n 1
set split_strap [expr {$split_x + 0.22}]
rect m1 [expr {$split_x + 0.105}] $n_top [expr {$split_x + 0.335}] [expr {$channel_y + 0.115}]
gate_stub $read_x
channel [expr {$split_x + 0.2}] [expr {$read_x - 0.5}]

# YB to the END column
drain_strap $read_x 1 1
gate_stub $end_x
channel [expr {$read_x + 0.2}] [expr {$end_x - 0.5}]
drain_strap $end_x 2 4

# ENH in m2 along the channel to the drive column
drain_strap $drive_x 2 2
gate_stub $drive_x
drop [expr {$enh_x + 0.22}] $channel_y
drop [expr {$drive_x - 0.6}] $channel_y
rect m2 [expr {$enh_x + 0.09}] [expr {$channel_y - 0.18}] [expr {$drive_x - 0.47}] [expr {$channel_y + 0.18}]

rect nwell [expr {$logic_left - 0.3}] [expr {$p_bottom - 0.9}] $logic_right [expr {$vdrv_y + 0.5}]

# RY, 0.35 um high-po in eight bends of the generator, with its own p-tap
# ring on PGND. An l of 12.9 gives 99.95 um in Magic's extraction, which
# counts the bends and leaves out the ends beyond the contacts.
set ry_length 12.9
set ry [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $ry_length nx 8 snake 1 guard 1]
load pa_enable_drv_placed
set ry_y [expr {$pgnd_y + $ry_length / 2 + 0.565}]  ;# ring's lower side on the PGND tap strip
place $ry $ry_x $ry_y
set ry_pad_y [expr {$ry_y - $ry_length / 2 + 1.08}]
foreach x [list [expr {$ry_x - 2.905}] [expr {$ry_x + 2.905}]] {
    via mcon [expr {$x - 0.085}] [expr {$ry_pad_y - 0.8}] [expr {$x + 0.085}] [expr {$ry_pad_y + 0.8}]
    drop $x [expr {$ry_pad_y + 0.4}]
}

# RH, 0.35 x 5 um high-po, straight, with its own p-tap ring: HGD at the
# top end, HG at the bottom
set rh [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 5 guard 1]
load pa_enable_drv_placed
set rh_y [expr {$pgnd_y + 5.145}]
place $rh $rh_x $rh_y
set hgd_y [expr {$rh_y + 3.5}]
set hg_y [expr {$rh_y - 3.5}]
drop $rh_x $hgd_y
drop $rh_x $hg_y

# Y: via1 on the split nfet's drain, m2 along the n row to RY's left end
set y_wire [expr {$n_top - 0.5}]
drop $split_strap $y_wire
rect m2 [expr {$split_strap - 0.13}] [expr {$y_wire - 0.18}] [expr {$ry_x - 2.905 + 0.13}] [expr {$y_wire + 0.18}]
rect m2 [expr {$ry_x - 2.905 - 0.13}] [expr {$ry_pad_y + 0.22}] [expr {$ry_x - 2.905 + 0.13}] [expr {$y_wire + 0.18}]

# YR: via1 on the split pfet's drain, m2 over the p row to RY's right end
set yr_wire [expr {$p_bottom + 0.5}]
drop $split_strap $yr_wire
rect m2 [expr {$split_strap - 0.13}] [expr {$yr_wire - 0.18}] [expr {$ry_x + 2.905 + 0.13}] [expr {$yr_wire + 0.18}]
rect m2 [expr {$ry_x + 2.905 - 0.13}] [expr {$ry_pad_y + 0.22}] [expr {$ry_x + 2.905 + 0.13}] [expr {$yr_wire + 0.18}]

# HGD: via1 on the drive column's pfet drain, m2 above the p row to RH
set hgd_wire [expr {$p_bottom + 1.6}]
drop [expr {$drive_x + 0.22}] $hgd_wire
rect m2 [expr {$drive_x + 0.09}] [expr {$hgd_wire - 0.18}] [expr {$rh_x + 0.13}] [expr {$hgd_wire + 0.18}]
rect m2 [expr {$rh_x - 0.13}] [expr {$hgd_wire - 0.18}] [expr {$rh_x + 0.13}] [expr {$hgd_y + 0.18}]

# HG: m2 from RH's lower end across the ring to the gate spine
via via1 [expr {[lindex $spine 0] + 0.2}] [expr {$hg_y - 0.4}] [expr {[lindex $spine 1] - 0.2}] [expr {$hg_y + 0.4}]
rect m2 [expr {$rh_x - 0.13}] [expr {$hg_y - 0.4}] [expr {[lindex $spine 1] - 0.15}] [expr {$hg_y + 0.4}]

# CY, 25 x 25 um MIM below the logic: plate in m3 on PGND, top plate in m4
# on Y, reached from a via stack on the Y wire
set cy [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25]
load pa_enable_drv_placed
set cy_right [expr {$ring_left - 1.0}]
set cy_x [expr {$cy_right - 13.43}]
set cy_y [expr {$pgnd_y - 2.0 - 12.7}]
place $cy $cy_x $cy_y
set cy_left [expr {$cy_x - 13.43}]
set stack_x $end_x
via via2 [expr {$stack_x - 0.3}] [expr {$y_wire - 0.3}] [expr {$stack_x + 0.3}] [expr {$y_wire + 0.3}]
via via3 [expr {$stack_x - 0.3}] [expr {$y_wire - 0.3}] [expr {$stack_x + 0.3}] [expr {$y_wire + 0.3}]
rect m4 [expr {$stack_x - 0.4}] [expr {$cy_y + 11.0}] [expr {$stack_x + 0.4}] [expr {$y_wire + 0.4}]

# CY's plate up to the PGND rail, at the left end, 1.34 um clear of the stack
set plate_reach [list $cy_left [expr {$logic_left + 3.0}]]
rect m3 [lindex $plate_reach 0] [expr {$cy_y + 12.7 - 0.1}] [lindex $plate_reach 1] [expr {$pgnd_y + 0.25}]
via via2 [expr {$logic_left + 0.2}] [expr {$pgnd_y - 0.2}] [expr {$logic_left + 2.8}] [expr {$pgnd_y + 0.2}]
via via1 [expr {$logic_left + 0.2}] [expr {$pgnd_y - 0.2}] [expr {$logic_left + 2.8}] [expr {$pgnd_y + 0.2}]

# supply rails of the logic. The PGND rail runs on through RY's and RH's
# rings to the header's ring; the VDRV rail rises to the VDRV bus, which
# runs on over RY and RH.
tap psc psd $logic_left [expr {$pgnd_y - 0.085}] $ring_left [expr {$pgnd_y + 0.085}]
via mcon [expr {$logic_left + 0.1}] [expr {$pgnd_y - 0.085}] [expr {$ring_left - 0.4}] [expr {$pgnd_y + 0.085}]
rect m1 $logic_left [expr {$pgnd_y - 0.25}] $ring_left [expr {$pgnd_y + 0.25}]
tap nsc nsd $logic_left [expr {$vdrv_y - 0.085}] [expr {$logic_right - 0.5}] [expr {$vdrv_y + 0.085}]
via mcon [expr {$logic_left + 0.1}] [expr {$vdrv_y - 0.085}] [expr {$logic_right - 0.6}] [expr {$vdrv_y + 0.085}]
rect m1 $logic_left [expr {$vdrv_y - 0.25}] [expr {$logic_right - 0.5}] [expr {$vdrv_y + 0.25}]
foreach layer {m3 m4} {
    rect $layer $logic_left [lindex $vdrv_bus 0] [expr {$tap_x + 0.75}] [lindex $vdrv_bus 1]
}
rect m3 $logic_left [expr {$vdrv_y - 0.3}] [expr {$logic_right - 0.5}] [lindex $vdrv_bus 0]
via via2 [expr {$logic_left + 0.2}] [expr {$vdrv_y - 0.2}] [expr {$logic_right - 0.7}] [expr {$vdrv_y + 0.2}]
via via1 [expr {$logic_left + 0.2}] [expr {$vdrv_y - 0.2}] [expr {$logic_right - 0.7}] [expr {$vdrv_y + 0.2}]
rect m4 [expr {-$last_stripe}] [lindex $vdrvg_bus 0] [expr {$last_stripe}] [lindex $vdrvg_bus 1]
rect m3 [expr {-$last_stripe}] [lindex $vdrvg_bus 0] [expr {$last_stripe}] [lindex $vdrvg_bus 1]

# via3 along both buses, in pieces
foreach {bus left right} [list $vdrv_bus $logic_left [expr {$tap_x + 0.75}] $vdrvg_bus [expr {-$last_stripe}] $last_stripe] {
    for {set x [expr {$left + 0.2}]} {$x + 1.5 < $right} {set x [expr {$x + 2.0}]} {
        via via3 $x [expr {[lindex $bus 0] + 0.3}] [expr {$x + 1.5}] [expr {[lindex $bus 1] - 0.3}]
    }
}

# ports
pin ENA metal1 $logic_left [expr {$channel_y - 0.115}] [expr {$logic_left + 0.4}] [expr {$channel_y + 0.115}]
pin END metal1 [expr {$end_x + 0.105}] $n_top [expr {$end_x + 0.335}] $p_bottom
pin ENH metal1 [expr {$enh_x + 0.105}] $n_top [expr {$enh_x + 0.335}] [expr {$channel_y - 0.3}]
pin VDRV metal4 [expr {-5.0}] [lindex $vdrv_bus 0] 5.0 [lindex $vdrv_bus 1]
pin VDRVG metal4 [expr {-5.0}] [lindex $vdrvg_bus 0] 5.0 [lindex $vdrvg_bus 1]
pin PGND metal1 $logic_left [expr {$pgnd_y - 0.25}] [expr {$logic_left + 1.0}] [expr {$pgnd_y + 0.25}]

select top cell
flatten pa_enable_drv
load pa_enable_drv
gds write pa_enable_drv.gds
quit -noprompt
