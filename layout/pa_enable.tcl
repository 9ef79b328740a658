# pa_enable: the enable's VDDA part, drawn with the kit's device generators
# Run from build/layout through the kit's magicrc (make layout); writes pa_enable.gds.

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

proc pin {text layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $text c $layer
    port make
}

# rows, bottom to top: AGND tap, nfets hanging from n_top, the gate
# channel, pfets standing on p_bottom, VDDA tap
set agnd_y 0.0
set n_top 2.8                   ;# 2 um of MN4 above 0.8 um to the AGND tap
set p_bottom 4.8                ;# a 2 um channel for the gate bars and their stubs
set channel_y 3.8
set vdda_y 9.6                  ;# 0.8 um above the 4 um MP4
set pitch 1.6                   ;# column pitch: strap, stub and gate bar clear

# one column a gate, an inverter where its drains meet
proc nmos {width x} {
    global n_top nmos_cells
    if {![info exists nmos_cells($width)]} {
        set nmos_cells($width) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
            w $width l 0.15 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    load pa_enable_placed
    place $nmos_cells($width) $x [expr {$n_top - $width / 2.0 + 0.155}]
}

proc pmos {width x} {
    global p_bottom pmos_cells
    if {![info exists pmos_cells($width)]} {
        set pmos_cells($width) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
            w $width l 0.15 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    }
    load pa_enable_placed
    place $pmos_cells($width) $x [expr {$p_bottom + $width / 2.0 - 0.18}]
}

# sources in li to the tap strips, gate pads joined across the channel
proc column {x n_width p_width} {
    global agnd_y vdda_y n_top p_bottom
    nmos $n_width $x
    pmos $p_width $x
    rect li [expr {$x - 0.305}] $agnd_y [expr {$x - 0.135}] [expr {$n_top - $n_width + 0.1}]
    rect li [expr {$x - 0.305}] [expr {$p_bottom + $p_width - 0.1}] [expr {$x - 0.135}] $vdda_y
    rect li [expr {$x - 0.165}] [expr {$n_top + 0.19}] [expr {$x + 0.165}] [expr {$p_bottom - 0.235}]
}

# gate stub to the left of a column's bar, with its mcon
proc gate_stub {x} {
    global channel_y
    rect li [expr {$x - 0.765}] [expr {$channel_y - 0.085}] [expr {$x - 0.165}] [expr {$channel_y + 0.085}]
    via mcon [expr {$x - 0.685}] [expr {$channel_y - 0.085}] [expr {$x - 0.515}] [expr {$channel_y + 0.085}]
}

# m1 over a drain strip, bottom or top device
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

# m1 from the n drain across the channel to the p drain
proc drain_strap {x n_width p_width} {
    global n_top p_bottom
    drain $x n $n_width
    drain $x p $p_width
    rect m1 [expr {$x + 0.105}] $n_top [expr {$x + 0.335}] $p_bottom
}

# m1 in the channel from one x to another
proc channel {x1 x2} {
    global channel_y
    rect m1 $x1 [expr {$channel_y - 0.115}] $x2 [expr {$channel_y + 0.115}]
}

# via1 centred on a strap
proc drop {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

drc off
cellname create pa_enable_placed
load pa_enable_placed

# columns, left to right; the inverters drive only gates, so they stay minimum
set input_x 1.2                              ;# MPI/MNI: EN to ENB
set ena_x [expr {$input_x + $pitch}]         ;# MPA/MNA: ENB to ENA
set split_x [expr {$ena_x + $pitch}]         ;# MPX/MNX: ENB to X and XR
set read_x [expr {$split_x + $pitch}]        ;# MP3/MN3: X to XB
set enf_x [expr {$read_x + $pitch}]          ;# MP4/MN4: XB to ENF, about 0.4 pF of footer gates

column $input_x 0.5 1
column $ena_x 0.5 1
column $split_x 0.5 1
column $read_x 0.5 1
column $enf_x 2 4

# EN in from the left edge
gate_stub $input_x
channel 0 [expr {$input_x - 0.5}]

# ENB to the ENA column, whose gate li runs on to the split column
drain_strap $input_x 0.5 1
gate_stub $ena_x
channel [expr {$input_x + 0.2}] [expr {$ena_x - 0.5}]
rect li [expr {$ena_x - 0.2}] [expr {$channel_y - 0.085}] [expr {$split_x + 0.1}] [expr {$channel_y + 0.085}]
drain_strap $ena_x 0.5 1

# the split column: X from the pfet, down into the channel to MP3/MN3;
# XR from the nfet, out in m2 to RX
drain $split_x p 1
drain $split_x n 0.5
set split_strap [expr {$split_x + 0.22}]
rect m1 [expr {$split_x + 0.105}] [expr {$channel_y - 0.115}] [expr {$split_x + 0.335}] $p_bottom
gate_stub $read_x
channel [expr {$split_x + 0.2}] [expr {$read_x - 0.5}]

# XB to the ENF column
drain_strap $read_x 0.5 1
gate_stub $enf_x
channel [expr {$read_x + 0.2}] [expr {$enf_x - 0.5}]
drain_strap $enf_x 2 4

# n-well over the p row and the VDDA tap
set logic_right [expr {$enf_x + 0.8}]
rect nwell -0.3 [expr {$p_bottom - 0.9}] $logic_right [expr {$vdda_y + 0.5}]

# RX, 0.35 um high-po in four bends of the generator, with its own p-tap
# ring on AGND. An l of 10.95 gives 40.03 um in Magic's extraction, which
# counts the bends and leaves out the ends beyond the contacts.
set rx_length 10.95
set rx [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $rx_length nx 4 snake 1 guard 1]
load pa_enable_placed
set rx_x [expr {$logic_right + 2.4}]
set rx_y [expr {$agnd_y + $rx_length / 2 + 0.565}]  ;# ring's lower side on the AGND tap strip
place $rx $rx_x $rx_y
set rx_half 2.195

# RX's end contacts, both at the bottom: XR on the left, X on the right
set pad_y [expr {$rx_y - $rx_length / 2 + 1.08}]
foreach x [list [expr {$rx_x - 1.245}] [expr {$rx_x + 1.245}]] {
    via mcon [expr {$x - 0.085}] [expr {$pad_y - 0.5}] [expr {$x + 0.085}] [expr {$pad_y + 0.5}]
    drop $x [expr {$pad_y + 0.2}]
}

# XR: via1 on the split nfet's drain, m2 along the n row to RX
set xr_y [expr {$n_top - 0.25}]
drop $split_strap $xr_y
rect m2 [expr {$split_strap - 0.13}] [expr {$xr_y - 0.18}] [expr {$rx_x - 1.245 + 0.13}] [expr {$xr_y + 0.18}]
rect m2 [expr {$rx_x - 1.245 - 0.13}] [expr {$pad_y + 0.02}] [expr {$rx_x - 1.245 + 0.13}] [expr {$xr_y + 0.18}]

# X: via1 on the split pfet's drain, m2 over the p row to RX and on to CX
set x_y [expr {$p_bottom + 0.5}]
drop $split_strap $x_y
set cx_stack [expr {$rx_x + $rx_half + 0.9}]
rect m2 [expr {$split_strap - 0.13}] [expr {$x_y - 0.18}] [expr {$cx_stack + 0.3}] [expr {$x_y + 0.18}]
rect m2 [expr {$rx_x + 1.245 - 0.13}] [expr {$pad_y + 0.02}] [expr {$rx_x + 1.245 + 0.13}] [expr {$x_y + 0.18}]

# CX, 8 x 8 um MIM: plate in m3 on AGND, top plate in m4 on X, reached by a
# via stack beside it
set cx [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8 l 8]
load pa_enable_placed
set cx_x [expr {$cx_stack + 1.8 + 4.93}]      ;# 1.34 um from the stack's m3 to the plate
set cx_y [expr {$rx_y + 0.2}]
place $cx $cx_x $cx_y
via via2 [expr {$cx_stack - 0.3}] [expr {$x_y - 0.3}] [expr {$cx_stack + 0.3}] [expr {$x_y + 0.3}]
via via3 [expr {$cx_stack - 0.3}] [expr {$x_y - 0.3}] [expr {$cx_stack + 0.3}] [expr {$x_y + 0.3}]
rect m4 [expr {$cx_stack - 0.4}] [expr {$x_y - 0.4}] [expr {$cx_x - 3.5}] [expr {$x_y + 0.4}]
set cell_right [expr {$cx_x + 4.93}]

# CX's plate down to the AGND rail
rect m3 [expr {$cx_x - 4.93}] [expr {$agnd_y - 0.3}] $cell_right [expr {$cx_y - 4.2}]
via via2 [expr {$cx_x - 4.7}] [expr {$agnd_y - 0.2}] [expr {$cx_x + 4.7}] [expr {$agnd_y + 0.2}]
via via1 [expr {$cx_x - 4.7}] [expr {$agnd_y - 0.2}] [expr {$cx_x + 4.7}] [expr {$agnd_y + 0.2}]

# supply rails: taps in li under m1 with mcon along their length
tap psc psd 0 [expr {$agnd_y - 0.085}] $cell_right [expr {$agnd_y + 0.085}]
via mcon 0.1 [expr {$agnd_y - 0.085}] [expr {$cell_right - 0.1}] [expr {$agnd_y + 0.085}]
rect m1 0 [expr {$agnd_y - 0.25}] $cell_right [expr {$agnd_y + 0.25}]
tap nsc nsd 0 [expr {$vdda_y - 0.085}] [expr {$logic_right - 0.5}] [expr {$vdda_y + 0.085}]
via mcon 0.1 [expr {$vdda_y - 0.085}] [expr {$logic_right - 0.6}] [expr {$vdda_y + 0.085}]
rect m1 0 [expr {$vdda_y - 0.25}] [expr {$logic_right - 0.5}] [expr {$vdda_y + 0.25}]

# ports
pin EN metal1 0 [expr {$channel_y - 0.115}] 0.4 [expr {$channel_y + 0.115}]
pin ENA metal1 [expr {$ena_x + 0.105}] $n_top [expr {$ena_x + 0.335}] $p_bottom
pin ENF metal1 [expr {$enf_x + 0.105}] $n_top [expr {$enf_x + 0.335}] $p_bottom
pin VDDA metal1 0 [expr {$vdda_y - 0.25}] 1.0 [expr {$vdda_y + 0.25}]
pin AGND metal1 0 [expr {$agnd_y - 0.25}] 1.0 [expr {$agnd_y + 0.25}]

select top cell
flatten pa_enable
load pa_enable
gds write pa_enable.gds
quit -noprompt
