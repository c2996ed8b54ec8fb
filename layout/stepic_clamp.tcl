cellname create stepic_clamp
load stepic_clamp
units microns

# device, centred in an 8.4 um square
set half 4.2
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xm1 w 5 l 1 nf 4 guard 1
select cell xm1
set bounds [box values]
set left [expr {$half - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
set bottom [expr {$half - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
move to ${left}um ${bottom}um
select clear

# coordinates are in um from the device centre, and follow the PDK cell's
# geometry for w 5 l 1 nf 4, so they must be checked when the device changes
proc draw {layer x1 y1 x2 y2} {
    global half
    box [expr {$half + $x1}]um [expr {$half + $y1}]um [expr {$half + $x2}]um [expr {$half + $y2}]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    draw $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# drain on the outer and centre columns, source on the two inner ones to keep
# the junction at VG small
set pitch 1.29
set drain_columns [list [expr {-2 * $pitch}] 0 [expr {2 * $pitch}]]
set source_columns [list [expr {-$pitch}] $pitch]

# drain strap on metal2, out to the left
draw metal2 -$half -2.2 [expr {2 * $pitch + 0.3}] -0.5
foreach x $drain_columns {
    draw metal1 [expr {$x - 0.16}] -2.1 [expr {$x + 0.16}] -0.6
    draw via1 [expr {$x - 0.13}] -2.1 [expr {$x + 0.13}] -0.6
}

# source strap on metal2, out to the right
draw metal2 [expr {-$pitch - 0.3}] 0.5 $half 2.2
foreach x $source_columns {
    draw metal1 [expr {$x - 0.16}] 0.6 [expr {$x + 0.16}] 2.1
    draw via1 [expr {$x - 0.13}] 0.6 [expr {$x + 0.13}] 2.1
}

# gate strap across the top poly contacts, up through the open side of the ring
draw metal1 -2.415 2.66 2.415 2.89
draw metal1 -0.4 2.66 0.4 $half

# guard ring tied on metal1 on three sides
draw viali -3.335 -3.2 -3.165 3.0
draw viali 3.165 -3.2 3.335 3.0
draw viali -3.0 -3.55 3.0 -3.38
draw metal1 -3.365 -3.58 -3.135 3.06
draw metal1 3.135 -3.58 3.365 3.06
draw metal1 -3.365 -3.58 3.365 -3.35
draw metal1 -0.4 -$half 0.4 -3.35

# ports, in the schematic's order
pin DET metal2 -$half -2.2 -3.7 -0.5 1
pin VG metal2 3.7 0.5 $half 2.2 2
pin VCLAMP metal1 -0.4 3.7 0.4 $half 3
pin VSS metal1 -0.4 -$half 0.4 -3.7 4

writeall force
gds write stepic_clamp.gds
quit -noprompt
