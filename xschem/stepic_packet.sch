v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VG}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=VCOPY}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=PH1}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=PH1B}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=PH2}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=PH2B}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=PH1L}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=PH1LB}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=PH2L}
C {devices/iopin.sym} -400 -270 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p13 lab=VSS}
T {switches and packet capacitor} -180 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VCOPY}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=PH1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {lvt, small for low injection} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=VG}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=TOP}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 lab=PH2}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {lvt, small for low injection} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M3 L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=VG}
C {devices/lab_pin.sym} 20 350 0 1 {name=l10 lab=TOP}
C {devices/lab_pin.sym} -20 320 0 0 {name=l11 lab=PH2B}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {lvt, conducts with vg at 1.0 v} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=VREFP}
C {devices/lab_pin.sym} 20 510 0 1 {name=l14 lab=BOT}
C {devices/lab_pin.sym} -20 480 0 0 {name=l15 lab=PH1L}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {lvt, source follows the gate ramp} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=M5 L=0.35 W=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=VREFP}
C {devices/lab_pin.sym} 20 670 0 1 {name=l18 lab=BOT}
C {devices/lab_pin.sym} -20 640 0 0 {name=l19 lab=PH1LB}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
T {lvt, settles bottom to vrefp at ss_cold} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=BOT}
C {devices/lab_pin.sym} 20 830 0 1 {name=l22 lab=VREFN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 lab=PH2L}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
T {l 0.5 limits the swing current} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 1 {name=l25 lab=TOP}
C {devices/lab_pin.sym} 0 990 0 1 {name=l26 lab=BOT}
T {50.0 ff at typical, 42.8 ff at cap low} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 310 0 0 {name=M7 L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 280 0 1 {name=ld14a lab=VCOPY}
C {devices/lab_pin.sym} 1220 340 0 1 {name=ld14b lab=TOP}
C {devices/lab_pin.sym} 1180 310 0 0 {name=ld14c lab=PH1B}
C {devices/lab_pin.sym} 1220 310 0 1 {name=ld14d lab=VDD}
T {lvt, conducts with vg at 1.0 v after a surge} 1320 300 0 0 0.2 0.2 {}
