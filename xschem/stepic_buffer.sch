v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=OUT}
C {devices/opin.sym} -300 -90 0 0 {name=p2 lab=RES}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=IBUF}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -100 0 0 {name=M1 L=0.8 W=20 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=RES}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {native follower, L 0.8 clear of the 0.5 um bin and inside the kit bins, W 20 for gm into 1 pF} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M2 L=2 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l5 lab=RES}
C {devices/lab_pin.sym} -20 50 0 0 {name=l6 lab=IBUF}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
T {sink 30 uA, three times the diode, for 10 ns settling into 1 pF,, vdsat near 0.1 V for RES down to 0.25 V} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 50 0 0 {name=M3 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 20 0 1 {name=l9 lab=IBUF}
C {devices/lab_pin.sym} -180 50 0 0 {name=l10 lab=IBUF}
C {devices/lab_pin.sym} -140 80 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -140 50 0 1 {name=l12 lab=VSS}
T {diode for 10 uA from IBUF, L 2 for mirror accuracy} -300 90 0 0 0.2 0.2 {}
