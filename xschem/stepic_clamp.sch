v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=DET}
C {devices/iopin.sym} -200 -30 0 0 {name=p2 lab=VG}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=VCLAMP}
C {devices/iopin.sym} -200 30 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=1 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DET}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VCLAMP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VG}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W/L 20/1: 1.91 kohm in triode at fs_cold_low, the worst crossing, and VG with DET at 5 V 17 mV under 1.2 V at sf_hot_high} 60 -20 0 0 0.2 0.2 {}
T {two 10 um fingers: under half the body current of 5 um fingers at 4 to 5 V drain} 60 0 0 0 0.2 0.2 {}
T {L 1 um: at 0.9 um the threshold's roll-off let VG reach 1.203 V at sf_hot_high; the gate area of four 5/1 um fingers, so no more input noise} 60 20 0 0 0.2 0.2 {}
