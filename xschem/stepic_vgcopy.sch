v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=VG}
C {devices/opin.sym} -400 -570 0 0 {name=p2 lab=VCOPY}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=IBUF}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VSS}
T {top-plate recharge level, a copy of vg} -180 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -10 0 0 {name=M1 L=2 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -40 0 1 {name=lc2a lab=PBIAS}
C {devices/lab_pin.sym} 140 20 0 1 {name=lc2b lab=VSS}
C {devices/lab_pin.sym} 100 -10 0 0 {name=lc2c lab=IBUF}
C {devices/lab_pin.sym} 140 -10 0 1 {name=lc2d lab=VSS}
T {5 uA, half the ibuf diode} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 150 0 0 {name=M2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 120 0 1 {name=lc8a lab=VDD}
C {devices/lab_pin.sym} 140 180 0 1 {name=lc8b lab=PBIAS}
C {devices/lab_pin.sym} 100 150 0 0 {name=lc8c lab=PBIAS}
C {devices/lab_pin.sym} 140 150 0 1 {name=lc8d lab=VDD}
T {tail bias diode} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 310 0 0 {name=M3 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 280 0 1 {name=lc14a lab=VDD}
C {devices/lab_pin.sym} 140 340 0 1 {name=lc14b lab=CTAIL}
C {devices/lab_pin.sym} 100 310 0 0 {name=lc14c lab=PBIAS}
C {devices/lab_pin.sym} 140 310 0 1 {name=lc14d lab=VDD}
T {40 uA tail, eight times m102, settles the recharge kick within phase 1 at ss_cold} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 470 0 0 {name=M4 L=0.5 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 440 0 1 {name=lc20a lab=CTAIL}
C {devices/lab_pin.sym} 140 500 0 1 {name=lc20b lab=MIRA}
C {devices/lab_pin.sym} 100 470 0 0 {name=lc20c lab=VG}
C {devices/lab_pin.sym} 140 470 0 1 {name=lc20d lab=CTAIL}
T {lvt with its well on the tail, follows vg up to 1.2 v, weak inversion for gm} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 630 0 0 {name=M5 L=0.5 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 600 0 1 {name=lc26a lab=CTAIL}
C {devices/lab_pin.sym} 140 660 0 1 {name=lc26b lab=VCOPY}
C {devices/lab_pin.sym} 100 630 0 0 {name=lc26c lab=VCOPY}
C {devices/lab_pin.sym} 140 630 0 1 {name=lc26d lab=CTAIL}
T {matches m104, output tied back for unity gain} 240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 790 0 0 {name=M6 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 760 0 1 {name=lc32a lab=MIRA}
C {devices/lab_pin.sym} 140 820 0 1 {name=lc32b lab=VSS}
C {devices/lab_pin.sym} 100 790 0 0 {name=lc32c lab=MIRA}
C {devices/lab_pin.sym} 140 790 0 1 {name=lc32d lab=VSS}
T {mirror diode near 0.55 v, so both sides match at rest, l 2 keeps the copy within 15 mV at vg 1.0 v} 240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 950 0 0 {name=M7 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 920 0 1 {name=lc38a lab=VCOPY}
C {devices/lab_pin.sym} 140 980 0 1 {name=lc38b lab=VSS}
C {devices/lab_pin.sym} 100 950 0 0 {name=lc38c lab=MIRA}
C {devices/lab_pin.sym} 140 950 0 1 {name=lc38d lab=VSS}
T {mirror output, matches m106} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1120 0 0 {name=C1 model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1090 0 1 {name=lc90a lab=VCOPY}
C {devices/lab_pin.sym} 120 1150 0 1 {name=lc90b lab=VSS}
T {146 ff holds the 50 fc recharge kick to about 0.25 v} 240 1110 0 0 0.2 0.2 {}
