cellname create stepic_ota
load stepic_ota
snap internal

proc um {value} { return "${value}um" }

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# kit device cell with its lower left corner at x, y and its gate contacts on
# side (top or bottom). The offsets in the procs below follow the generator's
# cells with guard 0 and must be checked when the kit changes.
proc device {name type x y w l nf side} {
    global devices
    box [um $x] [um $y] [um $x] [um $y]
    if {$side eq "top"} {set topc 1; set botc 0} else {set topc 0; set botc 1}
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc $topc botc $botc
    set pmos [string match pfet* $type]
    dict set devices $name [list $x $y $w $l $side $pmos]
}

proc geometry {name} {
    global devices
    return [dict get $devices $name]
}

# centre of diffusion column k
proc column {name k} {
    lassign [geometry $name] x y w l side pmos
    set margin [expr {$pmos ? 0.18 : 0.0}]
    return [expr {$x + $margin + 0.145 + $k * ($l + 0.29)}]
}

proc finger {name k} {
    lassign [geometry $name] x y w l
    return [expr {[column $name $k] + ($l + 0.29) / 2.0}]
}

# bottom and top of the diffusion, which the column contacts span
proc diffusion {name} {
    lassign [geometry $name] x y w l side pmos
    if {$pmos} {
        set bottom [expr {$side eq "top" ? $y + 0.31 : $y + 0.5}]
    } else {
        set bottom [expr {$side eq "top" ? $y + 0.13 : $y + 0.44}]
    }
    return [list $bottom [expr {$bottom + $w}]]
}

# gate strap on metal1 over the contacts of fingers first to last, widened
# away from the device so that a via fits on it
proc gate_strap {name first last {left ""} {right ""}} {
    lassign [geometry $name] x y w l side pmos
    lassign [diffusion $name] bottom top
    set half [expr {($l - 0.04) / 2.0}]
    if {$left eq ""} {set left [expr {[finger $name $first] - $half}]}
    if {$right eq ""} {set right [expr {[finger $name $last] + $half}]}
    if {$side eq "top"} {
        set low [expr {$top + ($pmos ? 0.205 : 0.16)}]
        set high [expr {$low + 0.43}]
    } else {
        set high [expr {$bottom - ($pmos ? 0.205 : 0.16)}]
        set low [expr {$high - 0.43}]
    }
    paint_box m1 $left $low $right $high
    return [expr {($low + $high) / 2.0}]
}

# vias with their metal landings
proc via1 {x y} {
    paint_box m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paint_box m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# straps: horizontal on metal2, vertical on metal3, 0.4 um wide
proc hstrap {x1 x2 y} {
    paint_box m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc vstrap {x y1 y2} {
    paint_box m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# metal2 strap at height y over the given columns of a device list, with a via on each
proc column_strap {y columns {left ""} {right ""}} {
    set xs {}
    foreach {name k} $columns {
        set cx [column $name $k]
        lappend xs $cx
        via1 $cx $y
    }
    set xs [lsort -real $xs]
    if {$left eq ""} {set left [expr {[lindex $xs 0] - 0.16}]}
    if {$right eq ""} {set right [expr {[lindex $xs end] + 0.16}]}
    hstrap $left $right $y
}

# a column's metal1 carried on to height y
proc column_to {name k y} {
    set cx [column $name $k]
    lassign [diffusion $name] bottom top
    if {$y < $bottom} {set low $y; set high $bottom} else {set low $top; set high $y}
    paint_box m1 [expr {$cx - 0.115}] $low [expr {$cx + 0.115}] $high
}

# diode: the drain column joined to the gate contact beside it on metal1
proc diode {name k} {
    lassign [geometry $name] x y w l side pmos
    lassign [diffusion $name] bottom top
    set cx [column $name $k]
    set inner [expr {$k == 0 ? $cx + 0.5 : $cx - 0.5}]
    if {$side eq "top"} {
        set low [expr {$top - 0.3}]
        set high [expr {$top + ($pmos ? 0.205 : 0.16) + 0.23}]
    } else {
        set low [expr {$bottom - ($pmos ? 0.205 : 0.16) - 0.23}]
        set high [expr {$bottom + 0.3}]
    }
    paint_box m1 [expr {min($inner, $cx - 0.115)}] $low [expr {max($inner, $cx + 0.115)}] $high
}

proc resistor {name type x y l} {
    global resistors
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name l $l guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set scale [expr {[cif scale out] * 1.0}]
    set height [expr {($y2 - $y1) * $scale}]
    set width [expr {($x2 - $x1) * $scale}]
    dict set resistors $name [list [expr {$x + $width / 2.0}] $y [expr {$y + $height}]]
}

# centre of a resistor's bottom or top head
proc head {name end} {
    global resistors
    lassign [dict get $resistors $name] cx bottom top
    if {$end eq "bottom"} {return [list $cx [expr {$bottom + 1.0}]]}
    return [list $cx [expr {$top - 1.0}]]
}

# metal1 between the heads of two resistors at height y
proc link {first first_end second second_end y} {
    set a [lindex [head $first $first_end] 0]
    set b [lindex [head $second $second_end] 0]
    paint_box m1 [expr {$a - 0.125}] [expr {$y - 0.2}] [expr {$b + 0.125}] [expr {$y + 0.2}]
}

# tap row of length x1 to x2 centred on y: diffusion, contacts, li and metal1
proc tap {kind x1 x2 y} {
    if {$kind eq "n"} {set diff nsubdiff; set cont nsubdiffcont} else {set diff psubdiff; set cont psubdiffcont}
    paint_box $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    paint_box $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_box li [expr {$x1 + 0.08}] [expr {$y - 0.17}] [expr {$x2 - 0.08}] [expr {$y + 0.17}]
    paint_box mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    paint_box m1 [expr {$x1 + 0.15}] [expr {$y - 0.16}] [expr {$x2 - 0.15}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    paint_box $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

set width 48.0
set height 44.6
set vss_tap 0.6
set mid_tap 4.7
set tail_low 5.3
set tail_high 29.4
set vdd_tap 43.9

# bias mirrors on the bottom row, sources down to the VSS taps
device xmb1 nfet_01v8 1.0 1.3 2 4 4 top
device xmb3 nfet_01v8 19.05 1.3 2 4 2 top
device xmb6 nfet_01v8 28.52 1.3 2 4 1 top
tap p 0.4 [expr {$width - 0.4}] $vss_tap
tap p 16.0 [expr {$width - 0.4}] $mid_tap
foreach {name k} {xmb1 0 xmb1 2 xmb1 4 xmb3 0 xmb3 2 xmb6 0} {
    column_to $name $k $vss_tap
}
set ibias_y [gate_strap xmb1 0 0 0.4 [expr {[finger xmb6 0] + 1.98}]]
column_strap 2.4 {xmb1 1 xmb1 3}
paint_box m2 [expr {[column xmb1 1] - 0.16}] 2.4 [expr {[column xmb1 1] + 0.16}] $ibias_y
via1 [column xmb1 1] $ibias_y
set biasp_x [column xmb3 1]
set biaspc_x [column xmb6 1]
stack $biasp_x 2.4
stack $biaspc_x 2.4
paint_box m1 40.0 $vss_tap 40.4 $mid_tap

# input pair: two rows crossed (ABBA over BAAB) in a well on TAIL, a dummy at each end
set pair_x 4.29
set row_a 6.0
set row_b 17.6
foreach {row y} [list a $row_a b $row_b] {
    device xdummy_${row}_left pfet_01v8_lvt [expr {$pair_x - 1.69}] $y 9 0.75 1 top
    device xm12_$row pfet_01v8_lvt $pair_x $y 9 0.75 8 top
    device xdummy_${row}_right pfet_01v8_lvt [expr {$pair_x + 8.97}] $y 9 0.75 1 top
}
paint_box nwell 2.2 4.6 15.35 29.9
tap n 2.6 14.95 $tail_low
tap n 2.6 14.95 $tail_high

# dummies are metal1 rails on TAIL from tap to tap, gates included
foreach side {left right} {
    set x1 [expr {[column xdummy_a_$side 0] - 0.115}]
    set x2 [expr {[column xdummy_a_$side 1] + 0.115}]
    paint_box m1 $x1 $tail_low $x2 $tail_high
}

# pair sources: row a down to its tap, row b on metal2 to the rails
foreach k {0 2 4 6 8} {
    column_to xm12_a $k $tail_low
}
set rail_left [column xdummy_a_left 1]
set rail_right [column xdummy_a_right 0]
foreach y {13.8 18.8} row {a b} {
    column_strap $y [list xm12_$row 0 xm12_$row 2 xm12_$row 4 xm12_$row 6 xm12_$row 8]
    hstrap $rail_left $rail_right $y
    via1 $rail_left $y
    via1 $rail_right $y
}

# pair drains; row b's straps run on to the folded cascode
set foldn_x 15.5
set foldp_x 16.7
column_strap 10.5 {xm12_a 1 xm12_a 7} "" [expr {$foldn_x + 0.2}]
column_strap 7.5 {xm12_a 3 xm12_a 5} "" [expr {$foldp_x + 0.2}]
column_strap 21.8 {xm12_b 3 xm12_b 5} "" [expr {$foldn_x + 0.2}]
column_strap 24.3 {xm12_b 1 xm12_b 7} "" [expr {$foldp_x + 0.2}]
via2 $foldn_x 10.5
via2 $foldn_x 21.8
vstrap $foldn_x 10.5 21.8
via2 $foldp_x 7.5
via2 $foldp_x 24.3
vstrap $foldp_x 7.5 24.3

# pair gates: each row's middle four fingers and outer pairs strapped apart,
# then joined on metal2 above the row and on metal3 at the left edge
set vg_x 0.7
set vcm_x 1.5
foreach row {a b} outer {VG VCM} inner {VCM VG} {
    set device xm12_$row
    set y [gate_strap $device 0 1]
    gate_strap $device 2 5
    gate_strap $device 6 7
    lassign [diffusion $device] bottom top
    set near [expr {$top + 0.75}]
    set far [expr {$top + 1.45}]
    foreach k {0 6} {
        set x [expr {([finger $device $k] + [finger $device [expr {$k + 1}]]) / 2.0}]
        paint_box m1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $near
        via1 $x $near
    }
    set x [expr {([finger $device 3] + [finger $device 4]) / 2.0}]
    paint_box m1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $far
    via1 $x $far
    set ${outer}_$row $near
    set ${inner}_$row $far
    hstrap [expr {[set [string tolower $outer]_x] - 0.2}] [expr {[finger $device 7] + 0.16}] $near
    hstrap [expr {[set [string tolower $inner]_x] - 0.2}] [expr {$x + 0.16}] $far
}
via2 $vg_x $VG_a
via2 $vg_x $VG_b
vstrap $vg_x $VG_a $VG_b
via2 $vcm_x $VCM_a
via2 $vcm_x $VCM_b
vstrap $vcm_x $VCM_a $VCM_b

# tail source above the pair, drains straight down to the well tap
device xm11 pfet_01v8 2.6 31.2 11 2 4 top
foreach k {0 2 4} {
    column_to xm11 $k $tail_high
}
column_strap 37.0 {xm11 1 xm11 3} 0.5
paint_box m1 0.5 36.8 0.9 $vdd_tap
via1 0.7 37.0
set tail_biasp [gate_strap xm11 0 3 "" 14.3]

# replica resistor as four quarters in series, the fold replica and the sink resistors
set x 17.4
foreach quarter {xrb_a xrb_b xrb_c xrb_d} {
    resistor $quarter res_high_po_0p35 $x 5.5 13.5
    set x [expr {$x + 2.0}]
}
device xmb5 nfet_01v8 24.7 5.5 9 1 1 top
resistor xr3 res_high_po_0p69 28.3 10.0 6
resistor xr4 res_high_po_0p69 30.3 10.0 6

lassign [head xrb_a top] x top_y
lassign [head xrb_a bottom] x bottom_y
link xrb_a top xrb_b top $top_y
link xrb_b bottom xrb_c bottom $bottom_y
link xrb_c top xrb_d top $top_y
paint_box m1 [expr {$x - 0.125}] $mid_tap [expr {$x + 0.125}] $bottom_y
lassign [head xrb_d bottom] x y
paint_box m1 [expr {$x - 0.125}] [expr {$y - 0.2}] [column xmb5 0] [expr {$y + 0.2}]
diode xmb5 1

foreach resistor {xr3 xr4} {
    lassign [head $resistor bottom] x y
    paint_box m1 [expr {$x - 0.25}] $mid_tap [expr {$x + 0.25}] $y
    dict set sink_heads $resistor [head $resistor top]
}

# PMOS bias row under the VDD taps: BIASP capacitor and diodes
device xmc1 pfet_01v8 15.3 32.5 10 10 1 bottom
device xmp1 pfet_01v8 27.1 37.5 4 2 1 bottom
device xmp2 pfet_01v8 30.5 37.5 5 2 1 bottom
device xmp3 pfet_01v8_lvt 28.0 34.5 1 3.5 1 bottom
foreach {name k} {xmc1 0 xmc1 1 xmp1 0 xmp2 0} {
    column_to $name $k $vdd_tap
}
diode xmp1 1
diode xmp3 1
set capacitor_y [gate_strap xmc1 0 0]
set biasp_y [gate_strap xmp1 0 0 "" 46.7]
column_strap 35.5 {xmp3 0 xmc1 1}

# BIASP from its mirror to the capacitor, the diode and the tail
vstrap $biasp_x 2.4 $tail_biasp
stack $biasp_x $capacitor_y
via2 $biasp_x $biasp_y
hstrap $biasp_x [expr {[finger xmp1 0] - 0.7}] $biasp_y
via1 [expr {[finger xmp1 0] - 0.7}] $biasp_y
via2 $biasp_x $tail_biasp
hstrap 14.0 $biasp_x $tail_biasp
via1 14.0 $tail_biasp

# NMOS cascodes, ABAB, gates at the bottom on BIASNC
set x 34.2
foreach unit {xm5_a xm6_a xm5_b xm6_b} {
    device $unit nfet_01v8 $x 20.86 6 1 2 bottom
    set x [expr {$x + 3.27}]
}
set biasnc_y [gate_strap xm5_a 0 0 [expr {[column xmb5 1] - 0.2}] [expr {[finger xm6_b 1] + 0.48}]]
paint_box m1 [expr {[column xmb5 1] - 0.2}] 14.9 [expr {[column xmb5 1] + 0.2}] $biasnc_y
column_strap 26.5 {xm5_a 1 xm5_b 1} 35.1
column_strap 24.3 {xm5_a 0 xm5_a 2 xm5_b 0 xm5_b 2} [expr {$foldp_x - 0.2}]
column_strap 21.8 {xm6_a 0 xm6_a 2 xm6_b 0 xm6_b 2} [expr {$foldn_x - 0.2}]

# fold sinks, ABAB, gates on top on MIRROR, sources to the sink resistors
set x 34.2
foreach unit {xm3_a xm4_a xm3_b xm4_b} {
    device $unit nfet_01v8 $x 14.85 5 0.5 1 top
    set x [expr {$x + 1.6}]
}
set mirror_y [gate_strap xm3_a 0 0 "" [expr {[finger xm4_b 0] + 0.23}]]
foreach resistor {xr3 xr4} sink {{xm3_a 0 xm3_b 0} {xm4_a 0 xm4_b 0}} y {19.2 18.4} {
    set x [lindex [dict get $sink_heads $resistor] 0]
    column_strap $y $sink [expr {$x - 0.16}]
    via1 $x $y
}
column_strap 17.0 {xm3_a 1 xm3_b 1}
column_strap 15.5 {xm4_a 1 xm4_b 1}

# PMOS sources, ABAB, gates at the bottom on BIASP, sources up to the taps
set x 34.2
foreach unit {xm9_a xm10_a xm9_b xm10_b} {
    device $unit pfet_01v8 $x 37.5 5 2 1 bottom
    column_to $unit 0 $vdd_tap
    set x [expr {$x + 3.34}]
}
column_strap 39.0 {xm9_a 1 xm9_b 1}
column_strap 40.0 {xm10_a 1 xm10_b 1}

# PMOS cascodes, ABAB, gates on top on BIASPC, drains in the middle
set x 34.0
foreach unit {xm7_a xm8_a xm7_b xm8_b} {
    device $unit pfet_01v8_lvt $x 31.25 5 1 2 top
    set x [expr {$x + 3.27}]
}
set biaspc_y [gate_strap xm7_a 0 0 32.7 [expr {[finger xm8_b 1] + 0.48}]]
column_strap 35.8 {xm7_a 0 xm7_a 2 xm7_b 0 xm7_b 2}
column_strap 35.0 {xm8_a 0 xm8_a 2 xm8_b 0 xm8_b 2}
column_strap 33.0 {xm7_a 1 xm7_b 1} 35.1

# OUT stays in the gap between the cascodes and crosses no gate: the drain
# columns are carried out of the diffusion to a strap on each side of the taps
set out_top 31.0
set out_bottom 27.8
foreach unit {xm8_a xm8_b} {
    column_to $unit 1 $out_top
}
foreach unit {xm6_a xm6_b} {
    column_to $unit 1 $out_bottom
}
column_strap $out_top {xm8_a 1 xm8_b 1} "" 47.0
column_strap $out_bottom {xm6_a 1 xm6_b 1} "" $width
paint_box m2 46.6 $out_bottom 47.0 $out_top

# wells and taps of the PMOS rows
paint_box nwell 0.0 31.2 $width $height
paint_box nwell 33.4 29.6 $width 31.2
tap n 0.4 [expr {$width - 0.4}] $vdd_tap
tap n 34.0 [expr {$width - 0.4}] 30.1
tap p 33.8 [expr {$width - 0.4}] 28.6
paint_box m1 47.2 30.1 47.6 $vdd_tap
paint_box m1 47.2 $mid_tap 47.6 28.6

# folded cascode joins on metal3
foreach {x low high} {36.3 17.0 24.3 39.5 15.5 21.8 38.0 35.8 39.0 41.0 35.0 40.0} {
    vstrap $x $low $high
    via2 $x $low
    via2 $x $high
}
vstrap 35.3 $mirror_y 33.0
stack 35.3 $mirror_y
via2 35.3 26.5
via2 35.3 33.0

# BIASPC from its mirror to its diode and the cascode gates
vstrap $biaspc_x 2.4 $biaspc_y
paint_box m1 [column xmp3 1] 34.36 [expr {$biaspc_x + 0.2}] 34.8
stack $biaspc_x 34.58
stack $biaspc_x $biaspc_y

# BIASNC from its diode to the cascode gates and the PMOS feeding it
set biasnc_x 31.8
vstrap $biasnc_x $biasnc_y 40.0
stack $biasnc_x $biasnc_y
via2 $biasnc_x 40.0
hstrap $biasnc_x [expr {[column xmp2 1] + 0.16}] 40.0
via1 [column xmp2 1] 40.0

# ports, in the schematic's order
pin VG m3 [expr {$vg_x - 0.2}] 24.5 [expr {$vg_x + 0.2}] 27.5 1
pin VCM m3 [expr {$vcm_x - 0.2}] 17.5 [expr {$vcm_x + 0.2}] 20.5 2
pin OUT m2 [expr {$width - 0.8}] [expr {$out_bottom - 0.2}] $width [expr {$out_bottom + 0.2}] 3
pin IBIAS m1 0.4 [expr {$ibias_y - 0.2}] 1.2 [expr {$ibias_y + 0.2}] 4
pin VDD m1 0.4 [expr {$vdd_tap - 0.16}] 2.0 [expr {$vdd_tap + 0.16}] 5
pin VSS m1 0.4 [expr {$vss_tap - 0.16}] 2.0 [expr {$vss_tap + 0.16}] 6

save stepic_ota
gds write stepic_ota.gds
quit -noprompt
