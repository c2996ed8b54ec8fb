cellname create stepic_clamp
load stepic_clamp
units microns

# device, centred in the cell
set width 10
set length 1
set fingers 2
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xm1 w $width l $length nf $fingers guard 1
select cell xm1
set bounds [box values]

# guard ring centre line, from the PDK cell's pwell outline, and the cell's half sizes
set ring_x [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0 - 0.325}]
set ring_y [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0 - 0.325}]
set half_x [expr {$ring_x + 0.95}]
set half_y [expr {$ring_y + 0.735}]
set left [expr {$half_x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
set bottom [expr {$half_y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
move to ${left}um ${bottom}um
select clear

# coordinates are in um from the device centre and follow the PDK cell's geometry (contact
# columns 0.29 um wide between fingers, poly contacts just outside the diffusion), so they
# must be checked when the device changes
proc draw {layer x1 y1 x2 y2} {
    global half_x half_y
    box [expr {$half_x + $x1}]um [expr {$half_y + $y1}]um [expr {$half_x + $x2}]um [expr {$half_y + $y2}]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    draw $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# drain on every other column from the outer ones, source between them to keep the
# junction at VG small
set pitch [expr {$length + 0.29}]
set edge [expr {$width / 2.0}]
set outer [expr {$fingers / 2 * $pitch}]
set drain_columns {}
set source_columns {}
for {set column 0} {$column <= $fingers} {incr column} {
    set x [expr {$column * $pitch - $outer}]
    if {$column % 2 == 0} {
        lappend drain_columns $x
    } else {
        lappend source_columns $x
    }
}

# drain strap on metal2, out to the left
draw metal2 -$half_x [expr {0.3 - $edge}] [expr {$outer + 0.3}] -0.5
foreach x $drain_columns {
    draw metal1 [expr {$x - 0.16}] [expr {0.4 - $edge}] [expr {$x + 0.16}] -0.6
    draw via1 [expr {$x - 0.13}] [expr {0.4 - $edge}] [expr {$x + 0.13}] -0.6
}

# source strap on metal2, out to the right
draw metal2 [expr {[lindex $source_columns 0] - 0.3}] 0.5 $half_x [expr {$edge - 0.3}]
foreach x $source_columns {
    draw metal1 [expr {$x - 0.16}] 0.6 [expr {$x + 0.16}] [expr {$edge - 0.4}]
    draw via1 [expr {$x - 0.13}] 0.6 [expr {$x + 0.13}] [expr {$edge - 0.4}]
}

# gate strap across the top poly contacts, up through the open side of the ring
set gate_x [expr {$outer - 0.165}]
draw metal1 -$gate_x [expr {$edge + 0.16}] $gate_x [expr {$edge + 0.39}]
draw metal1 -0.4 [expr {$edge + 0.16}] 0.4 $half_y

# guard ring tied on metal1 on three sides
set side_x1 [expr {$ring_x - 0.085}]
set side_x2 [expr {$ring_x + 0.085}]
set outer_x [expr {$ring_x + 0.115}]
set inner_x [expr {$ring_x - 0.115}]
draw viali -$side_x2 [expr {0.265 - $ring_y}] -$side_x1 [expr {$ring_y - 0.465}]
draw viali $side_x1 [expr {0.265 - $ring_y}] $side_x2 [expr {$ring_y - 0.465}]
draw viali [expr {0.25 - $ring_x}] [expr {-$ring_y - 0.085}] [expr {$ring_x - 0.25}] [expr {0.085 - $ring_y}]
draw metal1 -$outer_x [expr {-$ring_y - 0.115}] -$inner_x [expr {$ring_y - 0.405}]
draw metal1 $inner_x [expr {-$ring_y - 0.115}] $outer_x [expr {$ring_y - 0.405}]
draw metal1 -$outer_x [expr {-$ring_y - 0.115}] $outer_x [expr {0.115 - $ring_y}]
draw metal1 -0.4 -$half_y 0.4 [expr {0.115 - $ring_y}]

# ports, in the schematic's order
pin DET metal2 -$half_x [expr {0.3 - $edge}] [expr {0.5 - $half_x}] -0.5 1
pin VG metal2 [expr {$half_x - 0.5}] 0.5 $half_x [expr {$edge - 0.3}] 2
pin VCLAMP metal1 -0.4 [expr {$half_y - 0.5}] 0.4 $half_y 3
pin VSS metal1 -0.4 -$half_y 0.4 [expr {0.5 - $half_y}] 4

writeall force
gds write stepic_clamp.gds
quit -noprompt
