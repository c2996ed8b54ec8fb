v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -900 -570 0 0 {name=p2 lab=VTH}
C {devices/ipin.sym} -900 -540 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -900 -510 0 0 {name=p4 lab=DEC}
C {devices/iopin.sym} -900 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -450 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -400 0 0 {name=R1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -430 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} -700 -370 0 1 {name=l2 lab=OUT_G}
C {devices/lab_pin.sym} -720 -400 0 1 {name=l3 lab=VSS}
T {L 19.2 for 20 kohm, with C1 keeps the kick off OUT} -655 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -150 0 0 {name=R2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -180 0 1 {name=l4 lab=VTH}
C {devices/lab_pin.sym} -700 -120 0 1 {name=l5 lab=VTH_G}
C {devices/lab_pin.sym} -720 -150 0 1 {name=l6 lab=VSS}
T {matches R1} -655 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 -400 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -350 -430 0 1 {name=l7 lab=OUT_G}
C {devices/lab_pin.sym} -350 -370 0 1 {name=l8 lab=VSS}
T {50 fF holds the gate through regeneration} -305 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 -150 0 0 {name=C2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -350 -180 0 1 {name=l9 lab=VTH_G}
C {devices/lab_pin.sym} -350 -120 0 1 {name=l10 lab=VSS}
T {matches C1} -305 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -650 100 0 0 {name=M11 L=0.5 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -630 70 0 1 {name=l11 lab=CLK}
C {devices/lab_pin.sym} -670 100 0 0 {name=l12 lab=OUT_G}
C {devices/lab_pin.sym} -630 130 0 1 {name=l13 lab=CLK}
C {devices/lab_pin.sym} -630 100 0 1 {name=l14 lab=VSS}
T {W 3.2 L 0.5 gives back the channel charge of M1 on each edge} -605 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -650 300 0 0 {name=M12 L=0.5 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -630 270 0 1 {name=l15 lab=CLK}
C {devices/lab_pin.sym} -670 300 0 0 {name=l16 lab=VTH_G}
C {devices/lab_pin.sym} -630 330 0 1 {name=l17 lab=CLK}
C {devices/lab_pin.sym} -630 300 0 1 {name=l18 lab=VSS}
T {matches M11} -605 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.35 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l19 lab=DRAIN_N}
C {devices/lab_pin.sym} -20 100 0 0 {name=l20 lab=OUT_G}
C {devices/lab_pin.sym} 20 130 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 20 100 0 1 {name=l22 lab=VSS}
T {W 6 L 0.35 for 4 mV pair sigma, fast at ss_cold} 45 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2 L=0.35 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l23 lab=DRAIN_P}
C {devices/lab_pin.sym} 280 100 0 0 {name=l24 lab=VTH_G}
C {devices/lab_pin.sym} 320 130 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 320 100 0 1 {name=l26 lab=VSS}
T {matches M1} 345 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=M0 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 130 300 0 0 {name=l28 lab=CLK}
C {devices/lab_pin.sym} 170 330 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 170 300 0 1 {name=l30 lab=VSS}
T {W 4 keeps the tail drop small} 195 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l31 lab=OUTN_L}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l32 lab=OUTP_L}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l33 lab=DRAIN_N}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l34 lab=VSS}
T {lvt for regeneration at ss_cold} 45 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l35 lab=OUTP_L}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l36 lab=OUTN_L}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l37 lab=DRAIN_P}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l38 lab=VSS}
T {matches M3} 345 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l39 lab=OUTN_L}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l40 lab=OUTP_L}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l42 lab=VDD}
T {lvt, turns on early at 1.62 V} 45 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l43 lab=OUTP_L}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l44 lab=OUTN_L}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l46 lab=VDD}
T {matches M5} 345 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -270 0 1 {name=l47 lab=OUTN_L}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l48 lab=CLK}
C {devices/lab_pin.sym} 670 -330 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 670 -300 0 1 {name=l50 lab=VDD}
T {small reset, light latch load} 695 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l51 lab=OUTP_L}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l52 lab=CLK}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l54 lab=VDD}
T {matches M7} 945 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -100 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -70 0 1 {name=l55 lab=DRAIN_N}
C {devices/lab_pin.sym} 630 -100 0 0 {name=l56 lab=CLK}
C {devices/lab_pin.sym} 670 -130 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 670 -100 0 1 {name=l58 lab=VDD}
T {resets the drain in 20 ns} 695 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l59 lab=DRAIN_P}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l60 lab=CLK}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l62 lab=VDD}
T {matches M9} 945 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l63 lab=SET_DEC}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l64 lab=OUTP_L}
C {devices/lab_pin.sym} 1270 -330 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1270 -300 0 1 {name=l66 lab=VDD}
T {W 1 over 0.5 switches below the common-mode dip} 1295 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l67 lab=SET_DEC}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l68 lab=OUTP_L}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l70 lab=VSS}
T {W 0.5 sets the switching point with M13} 1295 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l71 lab=CLR_DEC}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l72 lab=OUTN_L}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l74 lab=VDD}
T {matches M13} 1545 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l75 lab=CLR_DEC}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l76 lab=OUTN_L}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l78 lab=VSS}
T {matches M14} 1545 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -450 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -420 0 1 {name=l79 lab=STACK_DEC}
C {devices/lab_pin.sym} 1830 -450 0 0 {name=l80 lab=CLR_DEC}
C {devices/lab_pin.sym} 1870 -480 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1870 -450 0 1 {name=l82 lab=VDD}
T {W 2, stacked pull-up} 1895 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -300 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -270 0 1 {name=l83 lab=DEC}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l84 lab=DECB}
C {devices/lab_pin.sym} 1870 -330 0 1 {name=l85 lab=STACK_DEC}
C {devices/lab_pin.sym} 1870 -300 0 1 {name=l86 lab=VDD}
T {W 2, raises DEC with 5 fF load} 1895 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -100 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -130 0 1 {name=l87 lab=DEC}
C {devices/lab_pin.sym} 1830 -100 0 0 {name=l88 lab=CLR_DEC}
C {devices/lab_pin.sym} 1870 -70 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1870 -100 0 1 {name=l90 lab=VSS}
T {W 1, one stage to clear} 1895 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l91 lab=DEC}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l92 lab=DECB}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l94 lab=VSS}
T {W 1 holds DEC low} 2145 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -450 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l95 lab=STACK_DECB}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l96 lab=SET_DEC}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l98 lab=VDD}
T {matches M17} 2445 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l99 lab=DECB}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l100 lab=DEC}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l101 lab=STACK_DECB}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l102 lab=VDD}
T {matches M18} 2445 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l103 lab=DECB}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l104 lab=SET_DEC}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l106 lab=VSS}
T {matches M19} 2445 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -100 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -130 0 1 {name=l107 lab=DECB}
C {devices/lab_pin.sym} 2630 -100 0 0 {name=l108 lab=DEC}
C {devices/lab_pin.sym} 2670 -70 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 2670 -100 0 1 {name=l110 lab=VSS}
T {matches M20} 2695 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} -500 500 0 0 {name=Cw1 m=1 value=1f}
C {devices/lab_pin.sym} -500 470 0 1 {name=l111 lab=OUT_G}
C {devices/lab_pin.sym} -500 530 0 1 {name=l112 lab=VSS}
T {wire estimate} -540 540 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 500 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} -400 470 0 1 {name=l113 lab=VTH_G}
C {devices/lab_pin.sym} -400 530 0 1 {name=l114 lab=VSS}
T {wire estimate} -440 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 500 0 0 {name=Cw3 m=1 value=0.5f}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l115 lab=OUTN_L}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l116 lab=VSS}
T {wire estimate} 960 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 500 0 0 {name=Cw4 m=1 value=0.5f}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l117 lab=OUTP_L}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l118 lab=VSS}
T {wire estimate} 1060 540 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 500 0 0 {name=Cw5 m=1 value=3f}
C {devices/lab_pin.sym} -300 470 0 1 {name=l119 lab=CLK}
C {devices/lab_pin.sym} -300 530 0 1 {name=l120 lab=VSS}
T {wire estimate} -340 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 500 0 0 {name=Cw6 m=1 value=1f}
C {devices/lab_pin.sym} 2800 470 0 1 {name=l121 lab=DEC}
C {devices/lab_pin.sym} 2800 530 0 1 {name=l122 lab=VSS}
T {wire estimate} 2760 540 0 0 0.2 0.2 {}
