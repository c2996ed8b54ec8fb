# integrator amplifier: the kit's device cells, placed in matched rows, wells and taps drawn here
cellname create stepic_ota
load stepic_ota
snap internal

proc um {value} { return "${value}um" }

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# device cell with its lower left corner at x, y; gate contacts on top only
proc device {name type x y w l nf} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc 1 botc 0
}

proc resistor {name type x y l} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name l $l guard 0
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

# NMOS row: bias, fold sinks ABAB, cascodes ABAB
set y 2.0
device xmb1 nfet_01v8 1.0 $y 2 4 4
device xmb3 nfet_01v8 19.5 $y 2 4 2
device xmb6 nfet_01v8 29.5 $y 2 4 1
device xmb5 nfet_01v8 35.0 $y 9 1 1
set x 38.0
foreach unit {xm3_a xm4_a xm3_b xm4_b} {
    device $unit nfet_01v8 $x $y 5 0.5 1
    set x [expr {$x + 2.0}]
}
set x 47.0
foreach unit {xm5_a xm6_a xm5_b xm6_b} {
    device $unit nfet_01v8 $x $y 6 1 2
    set x [expr {$x + 3.6}]
}
tap p 0.5 62.0 0.8

# sink resistors, and the fold replica resistor drawn as four quarters in series
resistor xr3 res_high_po_0p69 31.0 16.0 6
resistor xr4 res_high_po_0p69 33.0 16.0 6
set x 22.0
foreach quarter {xrb_a xrb_b xrb_c xrb_d} {
    resistor $quarter res_high_po_0p35 $x 16.0 13.5
    set x [expr {$x + 2.0}]
}

# input pair, two rows crossed, ABBA and BAAB of two fingers each, dummies at both ends, wells on TAIL
set y 16.0
device xdummy_1 pfet_01v8_lvt 6.0 $y 9 0.75 1
device xm12_a pfet_01v8_lvt 8.5 $y 9 0.75 8
device xdummy_2 pfet_01v8_lvt 18.3 $y 9 0.75 1
set y 27.5
device xdummy_3 pfet_01v8_lvt 6.0 $y 9 0.75 1
device xm12_b pfet_01v8_lvt 8.5 $y 9 0.75 8
device xdummy_4 pfet_01v8_lvt 18.3 $y 9 0.75 1
paint_box nwell 5.5 14.5 20.5 38.0
tap n 6.0 20.0 15.0

# PMOS row on VDD: tail, sources ABAB, cascodes ABAB, bias diodes and the BIASP capacitor
set y 41.0
device xm11 pfet_01v8 1.0 $y 11 2 4
device xm9_a pfet_01v8 12.0 $y 5 2 1
device xm10_a pfet_01v8 15.0 $y 5 2 1
device xm9_b pfet_01v8 18.0 $y 5 2 1
device xm10_b pfet_01v8 21.0 $y 5 2 1
set x 25.0
foreach unit {xm7_a xm8_a xm7_b xm8_b} {
    device $unit pfet_01v8_lvt $x $y 10 1 1
    set x [expr {$x + 2.2}]
}
device xmp1 pfet_01v8 35.0 $y 4 2 1
device xmp2 pfet_01v8 38.5 $y 5 2 1
device xmp3 pfet_01v8_lvt 42.0 $y 1 3.5 1
device xmc1 pfet_01v8 47.0 $y 10 10 1
paint_box nwell 0.5 40.0 58.0 55.0
tap n 1.0 57.5 54.4

save stepic_ota
gds write stepic_ota.gds
quit -noprompt
