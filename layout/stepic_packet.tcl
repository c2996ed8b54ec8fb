# device sizes, as in the schematic, and the side of each gate contact
set mos {
    M1 {sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 bottom}
    M2 {sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 bottom}
    M3 {sky130_fd_pr__pfet_01v8_lvt 1.0 0.35 top}
    M4 {sky130_fd_pr__nfet_01v8_lvt 1.0 0.15 bottom}
    M5 {sky130_fd_pr__pfet_01v8_lvt 2.0 0.35 top}
    M6 {sky130_fd_pr__nfet_01v8 0.42 0.5 bottom}
    M7 {sky130_fd_pr__pfet_01v8_lvt 1.0 0.35 top}
}
set plate_w 4.85
set plate_l 4.85

# spacing and wire widths in um
set ring_gap 0.4
set row_gap 0.3
set plate_gap 0.4
set wire 0.3
set bar 0.26

# guard ring half width and well overhang of the PDK's device cells
set tap 0.085
set well 0.265

# capm.11 keeps other metal3 1.34 um from the MIM, so the TOP stack sits this far below it
set mim_gap 1.3

# start from nothing, so that a failed run leaves no stale views
file delete -force stepic_packet.mag stepic_packet.gds
load stepic_packet
cellname delete (UNNAMED)
box 0um 0um 1um 1um
set per_um [lindex [box values] 2]

# drawing
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 up to metal2, metal3 or metal4
proc stack {x y levels} {
    foreach metal {metal1 metal2 metal3 metal4} cut {via1 via2 via3} size {0.32 0.36 0.4} {
        if {$levels == 0} {
            break
        }
        square $metal $x $y 0.6
        square $cut $x $y $size
        incr levels -1
    }
    square $metal $x $y 0.6
}

# measuring
proc microns {values} {
    set result {}
    foreach value $values {
        lappend result [expr {double($value) / $::per_um}]
    }
    return $result
}

proc probe {layer x1 y1 x2 y2} {
    select clear
    box [um $x1] [um $y1] [um $x2] [um $y2]
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "0 0 1 1"} {
        error "no $layer in $x1 $y1 $x2 $y2"
    }
    return [microns $found]
}

# ring centre line of a placed device
proc ring {name} {
    return [microns [instance list abutment $name]]
}

proc half_width {name} {
    lassign [ring $name] x1 - x2 -
    return [expr {($x2 - $x1) / 2.0}]
}

proc half_height {name} {
    lassign [ring $name] - y1 - y2
    return [expr {($y2 - $y1) / 2.0}]
}

proc outer {name side} {
    lassign [ring $name] x1 - x2 -
    return [expr {$side eq "left" ? $x1 - $::tap : $x2 + $::tap}]
}

proc move_ring {name x y} {
    lassign [ring $name] x1 y1 - -
    select cell $name
    box [um $x1] [um $y1] [um $x1] [um $y1]
    move to [um [expr {$x - [half_width $name]}]] [um [expr {$y - [half_height $name]}]]
    select clear
}

proc row_half {names} {
    set most 0.0
    foreach name $names {
        set most [expr {max($most, [half_height $name])}]
    }
    return $most
}

# left and right ring centres of a pair split by the plate axis at x = 0
proc pair_x {left right} {
    set offset [expr {$::ring_gap / 2.0 + $::tap}]
    return [list [expr {-$offset - [half_width $left]}] [expr {$offset + [half_width $right]}]]
}

# devices, first apart from each other, because Magic refuses an identical cell on the same spot
set spot 0
foreach {name params} $mos {
    lassign $params model width length side
    incr spot 20
    box ${spot}um 0um ${spot}um 0um
    set top [expr {$side eq "top"}]
    magic::gencell sky130::$model $name w $width l $length nf 1 guard 1 \
        topc $top botc [expr {!$top}]
}

# top plate switches below the plate, nmos row then pmos row
set y_an [expr {[row_half {M2 M1}] + $tap}]
set y_ap [expr {$y_an + [row_half {M2 M1}] + $tap + $row_gap + $well + [row_half {M3 M7}]}]
lassign [pair_x M2 M1] x_m2 x_m1
lassign [pair_x M3 M7] x_m3 x_m7
move_ring M2 $x_m2 $y_an
move_ring M1 $x_m1 $y_an
move_ring M3 $x_m3 $y_ap
move_ring M7 $x_m7 $y_ap
set a_top [expr {$y_ap + [row_half {M3 M7}] + $well}]

# plate, turned so that its bottom plate strip faces the bottom plate switches
set y_stack_top [expr {$a_top + $plate_gap + 0.3}]
set y_plate [expr {$y_stack_top + 0.3 + $mim_gap}]
box -60um 0um -60um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w $plate_w l $plate_l
select cell C1
rotate 270
select top cell
expand
lassign [probe metal3 -100 -100 100 100] px1 py1 px2 py2
select cell C1
box [um $px1] [um $py1] [um $px1] [um $py1]
move to [um [expr {-($px2 - $px1) / 2.0}]] [um $y_plate]
select clear
set plate_half [expr {($px2 - $px1) / 2.0}]
set plate_top [expr {$y_plate + $py2 - $py1}]
set plate_center [expr {$y_plate + $plate_half}]

# bottom plate switches above the plate, nmos row then pmos row
set y_stack_bot [expr {$plate_top + $plate_gap + 0.3}]
set y_bn [expr {$y_stack_bot + 0.3 + $plate_gap + [row_half {M4 M6}] + $tap}]
set y_bp [expr {$y_bn + [row_half {M4 M6}] + $tap + $row_gap + $well + [row_half {M5}]}]
lassign [pair_x M4 M6] x_m4 x_m6
move_ring M4 $x_m4 $y_bn
move_ring M6 $x_m6 $y_bn
move_ring M5 $x_m4 $y_bp

# terminals, read from the placed devices before any wiring: the source and
# drain strips beside the gate, and the one gate pad
select top cell
expand
set terminal {}
foreach {name params} $mos {
    lassign $params - - length side
    lassign [ring $name] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y_low [expr {$y1 + 0.1}]
    set y_high [expr {$y2 - 0.1}]
    # a short gate's pad reaches 0.145 um either side of the gate centre
    set clear [expr {max(0.16, $length / 2.0 + 0.01)}]
    dict set terminal $name left [probe metal1 [expr {$x1 + 0.1}] $y_low [expr {$x - $clear}] $y_high]
    dict set terminal $name right [probe metal1 [expr {$x + $clear}] $y_low [expr {$x2 - 0.1}] $y_high]
    lassign [probe metal1 [expr {$x - 0.005}] $y_low [expr {$x + 0.005}] $y_high] - pad_y1 - pad_y2
    set pad_y [expr {($pad_y1 + $pad_y2) / 2.0}]
    lassign [probe metal1 [expr {$x1 + 0.1}] [expr {$pad_y - 0.005}] [expr {$x2 - 0.1}] [expr {$pad_y + 0.005}]] pad_x1 - pad_x2 -
    dict set terminal $name gate [list $pad_x1 $pad_y1 $pad_x2 $pad_y2]
}

# source or drain out to x at the strip's mid height; returns that height
proc strip_out {name side x} {
    lassign [dict get $::terminal $name $side] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set height [expr {min($::bar, $y2 - $y1)}]
    set start [expr {$side eq "left" ? $x1 + 0.1 : $x2 - 0.1}]
    hwire metal1 $start $x $y $height
    return $y
}

# gate pad out to x; returns the line's height
proc gate_out {name x} {
    lassign [dict get $::terminal $name gate] x1 y1 x2 y2
    rect metal1 [expr {($x1 + $x2) / 2.0}] $y1 $x $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# supply contact on a ring corner, carried on metal1 to a metal2 rail at x_rail
proc ring_tap {name corner x_rail} {
    lassign [ring $name] x1 y1 x2 y2
    set y [expr {$corner eq "top" ? $y2 : $y1}]
    if {$x_rail < $x1} {
        set x_cut [expr {$x1 - $::tap + 0.13}]
        set x_end [expr {$x_cut + 0.145}]
    } else {
        set x_cut [expr {$x2 + $::tap - 0.13}]
        set x_end [expr {$x_cut - 0.145}]
    }
    square mcon $x_cut $y 0.17
    rect metal1 $x_end [expr {$y - 0.115}] $x_rail [expr {$y + 0.115}]
    square metal1 $x_rail $y 0.32
    square via1 $x_rail $y 0.26
    return $y
}

# li joining the rings of a pair at the shorter ring's top or bottom
proc bridge {left right edge} {
    lassign [ring $left] - ly1 x1 ly2
    lassign [ring $right] x2 ry1 - ry2
    set y [expr {$edge eq "top" ? min($ly2, $ry2) : max($ly1, $ry1)}]
    rect locali [expr {$x1 - $::tap}] [expr {$y - $::tap}] [expr {$x2 + $::tap}] [expr {$y + $::tap}]
}

# one nwell over a pmos row
proc well_row {names} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $names {
        lassign [ring $name] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    rect nwell [expr {$x1 - $::well}] [expr {$y1 - $::well}] [expr {$x2 + $::well}] [expr {$y2 + $::well}]
}

# cell edges and vertical tracks
set x_left [expr {min([outer M3 left], [outer M2 left], [outer M5 left], [outer M4 left], -$plate_half) - 1.25}]
set x_right [expr {max([outer M7 right], [outer M1 right], [outer M6 right], $plate_half) + 1.25}]
set x_vdd [expr {$x_left + 0.25}]
set x_vss [expr {$x_right - 0.25}]
set x_west [expr {$x_left + 0.8}]
set x_east [expr {$x_right - 0.8}]

# top plate switches
well_row {M3 M7}
bridge M2 M1 bottom
bridge M3 M7 top

# TOP: the inner strips of both pairs, carried up the plate axis to the capm contact
set low [strip_out M2 right 0]
set low [expr {min($low, [strip_out M1 left 0])}]
strip_out M3 right 0
strip_out M7 left 0
vwire metal1 0 [expr {$low - $bar / 2.0}] $y_stack_top $wire
stack 0 $y_stack_top 3
vwire metal4 0 $y_stack_top $plate_center 0.6

# VG and VCOPY on the outer strips
set y_vg [strip_out M2 left $x_left]
set y_up [strip_out M3 left $x_west]
vwire metal1 $x_west [expr {$y_vg - $bar / 2.0}] [expr {$y_up + $bar / 2.0}] $wire
set y_vcopy [strip_out M1 right $x_right]
set y_up [strip_out M7 right $x_east]
vwire metal1 $x_east [expr {$y_vcopy - $bar / 2.0}] [expr {$y_up + $bar / 2.0}] $wire

# phases of the top plate switches, each out to the nearer edge
set y_ph2b [gate_out M3 $x_left]
set y_ph2 [gate_out M2 $x_left]
set y_ph1b [gate_out M7 $x_right]
set y_ph1 [gate_out M1 $x_right]

# bottom plate switches
well_row {M5}
bridge M4 M6 top

# BOT: the inner strips, carried down the plate axis to the plate's metal3
set high [strip_out M5 right 0]
strip_out M4 right 0
strip_out M6 left 0
vwire metal1 0 $y_stack_bot [expr {$high + $bar / 2.0}] $wire
stack 0 $y_stack_bot 2
vwire metal3 0 [expr {$plate_top - 0.3}] $y_stack_bot 0.6

# VREFP and VREFN
set y_vrefp [strip_out M4 left $x_left]
set y_up [strip_out M5 left $x_west]
vwire metal1 $x_west [expr {$y_vrefp - $bar / 2.0}] [expr {$y_up + $bar / 2.0}] $wire
set y_vrefn [strip_out M6 right $x_right]

# phases of the bottom plate switches
set y_ph1lb [gate_out M5 $x_left]
set y_ph1l [gate_out M4 $x_left]
set y_ph2l [gate_out M6 $x_right]

# supply rails beside the plate
set y_vdd_a [ring_tap M3 top $x_vdd]
set y_vdd_b [ring_tap M5 top $x_vdd]
vwire metal2 $x_vdd [expr {$y_vdd_a - 0.16}] [expr {$y_vdd_b + 0.16}] $wire
set y_vss_a [ring_tap M1 bottom $x_vss]
set y_vss_b [ring_tap M6 bottom $x_vss]
vwire metal2 $x_vss [expr {$y_vss_a - 0.16}] [expr {$y_vss_b + 0.16}] $wire

# ports in the order of the schematic
proc port_at {name layer x y} {
    square $layer $x $y 0.1
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

set west_pin [expr {$x_left + 0.15}]
set east_pin [expr {$x_right - 0.15}]
port_at VG metal1 $west_pin $y_vg
port_at VCOPY metal1 $east_pin $y_vcopy
port_at VREFP metal1 $west_pin $y_vrefp
port_at VREFN metal1 $east_pin $y_vrefn
port_at PH1 metal1 $east_pin $y_ph1
port_at PH1B metal1 $east_pin $y_ph1b
port_at PH2 metal1 $west_pin $y_ph2
port_at PH2B metal1 $west_pin $y_ph2b
port_at PH1L metal1 $west_pin $y_ph1l
port_at PH1LB metal1 $west_pin $y_ph1lb
port_at PH2L metal1 $east_pin $y_ph2l
port_at VDD metal2 $x_vdd [expr {($y_vdd_a + $y_vdd_b) / 2.0}]
port_at VSS metal2 $x_vss [expr {($y_vss_a + $y_vss_b) / 2.0}]

select top cell
writeall force
gds write stepic_packet.gds
quit -noprompt
