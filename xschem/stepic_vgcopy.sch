v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=VG}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=VSENSE}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=VCOPY}
C {devices/ipin.sym} -400 -510 0 0 {name=p7 lab=PH2}
C {devices/ipin.sym} -400 -480 0 0 {name=p8 lab=PH2B}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=RST}
C {devices/ipin.sym} -400 -450 0 0 {name=p4 lab=IBUF}
C {devices/iopin.sym} -400 -420 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -390 0 0 {name=p6 lab=VSS}
T {bias from the ibuf line} -180 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=PBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBUF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {5 uA, half the ibuf diode} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2 L=2 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=PBIAS}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 lab=PBIAS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {pmos bias diode, w/l 8, twice the first cut, so the tail and the load saturate at a lower voltage} 120 150 0 0 0.2 0.2 {}
T {input stage} 420 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=2 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=CTAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=PBIAS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {10 uA tail, twice m2; its low saturation voltage keeps the pair fast with vg near 0.9 v at 1.62 v and -40 c} 720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 160 0 0 {name=M4 L=1 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l13 lab=CTAIL}
C {devices/lab_pin.sym} 620 190 0 1 {name=l14 lab=MIRA}
C {devices/lab_pin.sym} 580 160 0 0 {name=l15 lab=VSENSE}
C {devices/lab_pin.sym} 620 160 0 1 {name=l16 lab=CTAIL}
T {lvt, well on the tail; w/l 32 for a low gate voltage, so the pair keeps its gm with vg near 0.9 v at slow pmos and -40 c} 720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 320 0 0 {name=M5 L=1 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l17 lab=CTAIL}
C {devices/lab_pin.sym} 620 350 0 1 {name=l18 lab=X}
C {devices/lab_pin.sym} 580 320 0 0 {name=l19 lab=VGF}
C {devices/lab_pin.sym} 620 320 0 1 {name=l20 lab=CTAIL}
T {matches m4, gate on the held vg; the output stage inverts, so vg drives this side} 720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l21 lab=MIRA}
C {devices/lab_pin.sym} 620 510 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 580 480 0 0 {name=l23 lab=MIRA}
C {devices/lab_pin.sym} 620 480 0 1 {name=l24 lab=VSS}
T {mirror diode, wide so its low gate voltage leaves the pair in saturation at vg 0.45 v, ff_hot} 720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M7 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 1 {name=l25 lab=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 580 640 0 0 {name=l27 lab=MIRA}
C {devices/lab_pin.sym} 620 640 0 1 {name=l28 lab=VSS}
T {matches m6} 720 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l29 lab=VG}
C {devices/lab_pin.sym} 620 830 0 1 {name=l30 lab=VGF}
C {devices/lab_pin.sym} 580 800 0 0 {name=l31 lab=PH2}
C {devices/lab_pin.sym} 620 800 0 1 {name=l49 lab=VSS}
T {hold switch, on with the top plate's own phase 2, so vgf keeps vg as the plate left it; 0.84 um settles the hold to vg within phase 2} 720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 1 {name=l50 lab=VGF}
C {devices/lab_pin.sym} 620 990 0 1 {name=l51 lab=VG}
C {devices/lab_pin.sym} 580 960 0 0 {name=l52 lab=PH2B}
C {devices/lab_pin.sym} 620 960 0 1 {name=l53 lab=VDD}
T {same size as m10, standard vt for the short length; conducts with vg near 1.0 v after a surge, where m10 is weak, and cancels part of its charge} 720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=M12 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l54 lab=VGF}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l55 lab=VGF}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l56 lab=PH2B}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l57 lab=VSS}
T {dummy on the opposite phase takes back m10's charge on vgf; 0.55 rather than half of m10, set with the packet bench, where half left vcopy 0.5 mv low at ss_cold} 1320 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l58 lab=VGF}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l59 lab=VGF}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l60 lab=PH2}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l61 lab=VDD}
T {dummy, half of m11, as m12 for the pmos side} 1320 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l62 lab=VG}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l63 lab=VGF}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l64 lab=RST}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l65 lab=VSS}
T {tracks vg while the integrator is held in reset, so the first packet after power-up finds a held level; no packet fires then to set it. standard vt and the least width for the least leakage at vg} 1320 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1120 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1090 0 0 {name=l32 lab=VGF}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l33 lab=VSS}
T {200 ff hold, under 2 ns with the switch, so 0.1 fc of switch charge left over moves vgf by 0.5 mv} 720 1110 0 0 0.2 0.2 {}
T {output stage} 1020 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M8 L=1 W=36 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l34 lab=VCOPY}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=X}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l37 lab=VSS}
T {nine times m7 at nine times its current, so x sits at the diode voltage and the copy has no built-in offset} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M9 L=1.25 W=90 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l39 lab=VCOPY}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l40 lab=PBIAS}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l41 lab=VDD}
T {45 uA load, nine times m2 in w/l: at 30 uA the copy was still 1.6 mv from the held vg when phase 1 ended at ss_cold, after the bottom plate's 40 mv kick. l 1.25, because at l 1 its current moved with vcopy and left 1.5 mv of offset at vg rest, ff_hot} 1320 150 0 0 0.2 0.2 {}
T {compensation and load} 1620 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l42 lab=X}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l43 lab=XZ}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l44 lab=VSS}
T {about 8.6 kohm, above 1/gm of m8, puts the miller zero in the left half plane, where it buys back the margin that the wider pair took} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 160 0 0 {name=C1 model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l45 lab=XZ}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l46 lab=VCOPY}
T {141 ff miller capacitor sets the loop unity gain near 75 mhz (88 at ss_cold), below the faster output pole, with 70 degrees at ff_hot} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 320 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l47 lab=VCOPY}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l48 lab=VSS}
T {50 ff holds vcopy through the switch edges} 1920 310 0 0 0.2 0.2 {}
T {wiring estimates until drawn, 0.1 fF/um of metal1} 2400 -75 0 0 0.3 0.3 {}
C {devices/capa.sym} 2400 0 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=lw1 lab=PBIAS}
C {devices/lab_pin.sym} 2400 30 0 1 {name=lw2 lab=VSS}
T {bias diode to the tail and the output load, across the cell, 20 um} 2460 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 120 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} 2400 90 0 1 {name=lw3 lab=CTAIL}
C {devices/lab_pin.sym} 2400 150 0 1 {name=lw4 lab=VSS}
T {tail to the pair, 10 um} 2460 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 240 0 0 {name=Cw3 m=1 value=1f}
C {devices/lab_pin.sym} 2400 210 0 1 {name=lw5 lab=MIRA}
C {devices/lab_pin.sym} 2400 270 0 1 {name=lw6 lab=VSS}
T {mirror, 10 um} 2460 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 360 0 0 {name=Cw4 m=1 value=1.5f}
C {devices/lab_pin.sym} 2400 330 0 1 {name=lw7 lab=X}
C {devices/lab_pin.sym} 2400 390 0 1 {name=lw8 lab=VSS}
T {pair to the output gate and the zero resistor, 15 um} 2460 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 480 0 0 {name=Cw5 m=1 value=1.5f}
C {devices/lab_pin.sym} 2400 450 0 1 {name=lw9 lab=VGF}
C {devices/lab_pin.sym} 2400 510 0 1 {name=lw10 lab=VSS}
T {hold switches, dummies, hold plate and pair gate, 15 um} 2460 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 600 0 0 {name=Cw6 m=1 value=0.5f}
C {devices/lab_pin.sym} 2400 570 0 1 {name=lw11 lab=XZ}
C {devices/lab_pin.sym} 2400 630 0 1 {name=lw12 lab=VSS}
T {zero resistor to the miller plate, 5 um} 2460 590 0 0 0.2 0.2 {}
