v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=VG}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=RST}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 lab=VG}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 lab=OUT}
T {cfb 200 fF, top plate on VG, 0.25 V step per 50 fC packet} 30 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M1 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} -20 50 0 0 {name=l4 lab=RST}
C {devices/lab_pin.sym} 20 80 0 1 {name=l5 lab=VG}
C {devices/lab_pin.sym} 20 50 0 1 {name=l6 lab=VSS}
T {reset switch, minimum W, L 0.3 settles OUT within 100 ns at ss_cold, gate 0.55 V below source when open so leakage is far under 0.1 nA} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 0 230 0 1 {name=l8 lab=VSS}
T {load 133 fF, with the follower and comparator about 200 fF at OUT for the sampled noise} 30 190 0 0 0.2 0.2 {}
