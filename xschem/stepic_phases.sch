v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=DEC}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=FIRE_EN}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=FIRE}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=PH1}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=PH1B}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=PH2}
C {devices/opin.sym} -400 -390 0 0 {name=p8 lab=PH2B}
C {devices/opin.sym} -400 -360 0 0 {name=p9 lab=PH1L}
C {devices/opin.sym} -400 -330 0 0 {name=p10 lab=PH1LB}
C {devices/opin.sym} -400 -300 0 0 {name=p11 lab=PH2L}
C {devices/iopin.sym} -400 -270 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p13 lab=VSS}
T {clkd delay line} -180 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=CKN1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {minimum size} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=CKN1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {minimum size} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M3 L=1.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=CKN2}
C {devices/lab_pin.sym} 20 350 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 320 0 0 {name=l11 lab=CKN1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {l 1.6 for clkd 2.5 ns at tt} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M4 L=1.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 510 0 1 {name=l14 lab=CKN2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l15 lab=CKN1}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VDD}
T {l 1.6 for clkd 2.5 ns at tt} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M5 L=1.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=CKN3}
C {devices/lab_pin.sym} 20 670 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 640 0 0 {name=l19 lab=CKN2}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=VSS}
T {l 1.6 for clkd 2.5 ns at tt} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M6 L=1.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 1 {name=l22 lab=CKN3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 lab=CKN2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=VDD}
T {l 1.6 for clkd 2.5 ns at tt} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M7 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=CLKD}
C {devices/lab_pin.sym} 20 990 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 960 0 0 {name=l27 lab=CKN3}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=VSS}
T {l 0.3 limits crowbar on slow edge} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M8 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l30 lab=CLKD}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l31 lab=CKN3}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 lab=VDD}
T {l 0.3 limits crowbar on slow edge} 120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 lab=CLKDB}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l35 lab=CLKD}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 lab=VSS}
T {minimum size} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l38 lab=CLKDB}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l39 lab=CLKD}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l40 lab=VDD}
T {minimum size} 120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l41 lab=CLKP}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l43 lab=CLKDB}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l44 lab=VSS}
T {minimum size} 120 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l46 lab=CLKP}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l47 lab=CLKDB}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l48 lab=VDD}
T {minimum size} 120 1750 0 0 0.2 0.2 {}
T {fire flop, d = dec and fire_en} 420 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l49 lab=DN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l50 lab=DNS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l51 lab=DEC}
C {devices/lab_pin.sym} 620 0 0 1 {name=l52 lab=VSS}
T {minimum size} 720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l53 lab=DNS}
C {devices/lab_pin.sym} 620 190 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 580 160 0 0 {name=l55 lab=FIRE_EN}
C {devices/lab_pin.sym} 620 160 0 1 {name=l56 lab=VSS}
T {minimum size} 720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 620 350 0 1 {name=l58 lab=DN}
C {devices/lab_pin.sym} 580 320 0 0 {name=l59 lab=DEC}
C {devices/lab_pin.sym} 620 320 0 1 {name=l60 lab=VDD}
T {minimum size} 720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 620 510 0 1 {name=l62 lab=DN}
C {devices/lab_pin.sym} 580 480 0 0 {name=l63 lab=FIRE_EN}
C {devices/lab_pin.sym} 620 480 0 1 {name=l64 lab=VDD}
T {minimum size} 720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 1 {name=l65 lab=M1}
C {devices/lab_pin.sym} 620 670 0 1 {name=l66 lab=DN}
C {devices/lab_pin.sym} 580 640 0 0 {name=l67 lab=CLKDB}
C {devices/lab_pin.sym} 620 640 0 1 {name=l68 lab=VSS}
T {minimum size} 720 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l69 lab=DN}
C {devices/lab_pin.sym} 620 830 0 1 {name=l70 lab=M1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l71 lab=CLKD}
C {devices/lab_pin.sym} 620 800 0 1 {name=l72 lab=VDD}
T {minimum size} 720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 1 {name=l73 lab=M2}
C {devices/lab_pin.sym} 620 990 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 580 960 0 0 {name=l75 lab=M1}
C {devices/lab_pin.sym} 620 960 0 1 {name=l76 lab=VSS}
T {minimum size} 720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1120 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1090 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l78 lab=M2}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l79 lab=M1}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l80 lab=VDD}
T {minimum size} 720 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=M21 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l81 lab=M3}
C {devices/lab_pin.sym} 620 1310 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 580 1280 0 0 {name=l83 lab=M2}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l84 lab=VSS}
T {l 0.3 weak keeper} 720 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=M22 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l86 lab=M3}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l87 lab=M2}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l88 lab=VDD}
T {l 0.3 weak keeper} 720 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l89 lab=M1}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l90 lab=M3}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l91 lab=CLKD}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l92 lab=VSS}
T {minimum size} 720 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1760 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l93 lab=M3}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l94 lab=M1}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l95 lab=CLKDB}
C {devices/lab_pin.sym} 620 1760 0 1 {name=l96 lab=VDD}
T {minimum size} 720 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l97 lab=S1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l98 lab=M2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l99 lab=CLKD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l100 lab=VSS}
T {minimum size} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l101 lab=M2}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l102 lab=S1}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l103 lab=CLKDB}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l104 lab=VDD}
T {minimum size} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l105 lab=S2}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l107 lab=S1}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l108 lab=VSS}
T {minimum size} 1320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l110 lab=S2}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l111 lab=S1}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l112 lab=VDD}
T {minimum size} 1320 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M29 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l113 lab=S3}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l115 lab=S2}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l116 lab=VSS}
T {l 0.3 weak keeper} 1320 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M30 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l118 lab=S3}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l119 lab=S2}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l120 lab=VDD}
T {l 0.3 weak keeper} 1320 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l121 lab=S1}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l122 lab=S3}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l123 lab=CLKDB}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l124 lab=VSS}
T {minimum size} 1320 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l125 lab=S3}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l126 lab=S1}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l127 lab=CLKD}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l128 lab=VDD}
T {minimum size} 1320 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l129 lab=FIRE}
C {devices/lab_pin.sym} 1220 1310 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1180 1280 0 0 {name=l131 lab=S2}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l132 lab=VSS}
T {minimum size drives 10 ff} 1320 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l134 lab=FIRE}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l135 lab=S2}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l136 lab=VDD}
T {minimum size drives 10 ff} 1320 1430 0 0 0.2 0.2 {}
T {top switch phases} 1020 1525 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l137 lab=P2N}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l138 lab=P2NS}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l139 lab=CLKP}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l140 lab=VSS}
T {minimum size} 1320 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1760 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l141 lab=P2NS}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l143 lab=FIRE}
C {devices/lab_pin.sym} 1220 1760 0 1 {name=l144 lab=VSS}
T {minimum size} 1320 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l146 lab=P2N}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l147 lab=CLKP}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l148 lab=VDD}
T {minimum size} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l150 lab=P2N}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l151 lab=FIRE}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l152 lab=VDD}
T {minimum size} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l153 lab=A1}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l155 lab=CLKP}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l156 lab=VSS}
T {minimum size, pmos 3x for the stack} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l157 lab=A1}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l159 lab=PH2FB}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l160 lab=VSS}
T {minimum size, pmos 3x for the stack} 1920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=M41 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l162 lab=A1S}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l163 lab=CLKP}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l164 lab=VDD}
T {minimum size, pmos 3x for the stack} 1920 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M42 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l165 lab=A1S}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l166 lab=A1}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l167 lab=PH2FB}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l168 lab=VDD}
T {minimum size, pmos 3x for the stack} 1920 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l169 lab=A2}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l171 lab=P2N}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l172 lab=VSS}
T {minimum size, pmos 3x for the stack} 1920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 1 {name=l173 lab=A2}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l175 lab=PH1FB}
C {devices/lab_pin.sym} 1820 1120 0 1 {name=l176 lab=VSS}
T {minimum size, pmos 3x for the stack} 1920 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1280 0 0 {name=M45 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1820 1310 0 1 {name=l178 lab=A2S}
C {devices/lab_pin.sym} 1780 1280 0 0 {name=l179 lab=P2N}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l180 lab=VDD}
T {minimum size, pmos 3x for the stack} 1920 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=M46 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 1 {name=l181 lab=A2S}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l182 lab=A2}
C {devices/lab_pin.sym} 1780 1440 0 0 {name=l183 lab=PH1FB}
C {devices/lab_pin.sym} 1820 1440 0 1 {name=l184 lab=VDD}
T {minimum size, pmos 3x for the stack} 1920 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l185 lab=A1B}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l187 lab=A1}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l188 lab=VSS}
T {minimum size} 1920 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l190 lab=A1B}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l191 lab=A1}
C {devices/lab_pin.sym} 1820 1760 0 1 {name=l192 lab=VDD}
T {minimum size} 1920 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l193 lab=PH1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l195 lab=A1B}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l196 lab=VSS}
T {minimum size, switch gate is small} 2520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 160 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l198 lab=PH1}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l199 lab=A1B}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l200 lab=VDD}
T {minimum size, switch gate is small} 2520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l201 lab=A2B}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l203 lab=A2}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l204 lab=VSS}
T {minimum size} 2520 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 480 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l206 lab=A2B}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l207 lab=A2}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l208 lab=VDD}
T {minimum size} 2520 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 640 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 610 0 1 {name=l209 lab=PH2}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l211 lab=A2B}
C {devices/lab_pin.sym} 2420 640 0 1 {name=l212 lab=VSS}
T {minimum size, switch gate is small} 2520 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l214 lab=PH2}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l215 lab=A2B}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l216 lab=VDD}
T {minimum size, switch gate is small} 2520 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l217 lab=PH2B}
C {devices/lab_pin.sym} 2420 990 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l219 lab=PH2}
C {devices/lab_pin.sym} 2420 960 0 1 {name=l220 lab=VSS}
T {minimum size, switch gate is small} 2520 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1120 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1090 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 2420 1150 0 1 {name=l222 lab=PH2B}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l223 lab=PH2}
C {devices/lab_pin.sym} 2420 1120 0 1 {name=l224 lab=VDD}
T {minimum size, switch gate is small} 2520 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1280 0 0 {name=M57 L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1250 0 1 {name=l225 lab=PH1X}
C {devices/lab_pin.sym} 2420 1310 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 2380 1280 0 0 {name=l227 lab=PH1}
C {devices/lab_pin.sym} 2420 1280 0 1 {name=l228 lab=VSS}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 2520 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1440 0 0 {name=M58 L=0.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1410 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l230 lab=PH1X}
C {devices/lab_pin.sym} 2380 1440 0 0 {name=l231 lab=PH1}
C {devices/lab_pin.sym} 2420 1440 0 1 {name=l232 lab=VDD}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 2520 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=M59 L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l233 lab=PH1FB}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l235 lab=PH1X}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l236 lab=VSS}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 2520 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1760 0 0 {name=M60 L=0.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1730 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 2420 1790 0 1 {name=l238 lab=PH1FB}
C {devices/lab_pin.sym} 2380 1760 0 0 {name=l239 lab=PH1X}
C {devices/lab_pin.sym} 2420 1760 0 1 {name=l240 lab=VDD}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 2520 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M61 L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l241 lab=PH2X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l243 lab=PH2B}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l244 lab=VSS}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 3120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 160 0 0 {name=M62 L=0.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l246 lab=PH2X}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l247 lab=PH2B}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l248 lab=VDD}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 3120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=M63 L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l249 lab=PH2Y}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l251 lab=PH2X}
C {devices/lab_pin.sym} 3020 320 0 1 {name=l252 lab=VSS}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 3120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 480 0 0 {name=M64 L=0.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 3020 510 0 1 {name=l254 lab=PH2Y}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l255 lab=PH2X}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l256 lab=VDD}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 3120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 610 0 1 {name=l257 lab=PH2FB}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l259 lab=PH2Y}
C {devices/lab_pin.sym} 3020 640 0 1 {name=l260 lab=VSS}
T {minimum size} 3120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=M66 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l262 lab=PH2FB}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l263 lab=PH2Y}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l264 lab=VDD}
T {minimum size} 3120 790 0 0 0.2 0.2 {}
T {bottom switch phases, after the top pair} 2820 885 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 930 0 1 {name=l265 lab=A1L}
C {devices/lab_pin.sym} 3020 990 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 2980 960 0 0 {name=l267 lab=PH2}
C {devices/lab_pin.sym} 3020 960 0 1 {name=l268 lab=VSS}
T {minimum size, pmos 3x for the stack} 3120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1090 0 1 {name=l269 lab=A1L}
C {devices/lab_pin.sym} 3020 1150 0 1 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 2980 1120 0 0 {name=l271 lab=PH2LFB}
C {devices/lab_pin.sym} 3020 1120 0 1 {name=l272 lab=VSS}
T {minimum size, pmos 3x for the stack} 3120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1280 0 0 {name=M69 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1250 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 3020 1310 0 1 {name=l274 lab=A1LS}
C {devices/lab_pin.sym} 2980 1280 0 0 {name=l275 lab=PH2}
C {devices/lab_pin.sym} 3020 1280 0 1 {name=l276 lab=VDD}
T {minimum size, pmos 3x for the stack} 3120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1440 0 0 {name=M70 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1410 0 1 {name=l277 lab=A1LS}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l278 lab=A1L}
C {devices/lab_pin.sym} 2980 1440 0 0 {name=l279 lab=PH2LFB}
C {devices/lab_pin.sym} 3020 1440 0 1 {name=l280 lab=VDD}
T {minimum size, pmos 3x for the stack} 3120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1600 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1570 0 1 {name=l281 lab=A2L}
C {devices/lab_pin.sym} 3020 1630 0 1 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 2980 1600 0 0 {name=l283 lab=PH1}
C {devices/lab_pin.sym} 3020 1600 0 1 {name=l284 lab=VSS}
T {minimum size, pmos 3x for the stack} 3120 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1760 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1730 0 1 {name=l285 lab=A2L}
C {devices/lab_pin.sym} 3020 1790 0 1 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 2980 1760 0 0 {name=l287 lab=PH1LFB}
C {devices/lab_pin.sym} 3020 1760 0 1 {name=l288 lab=VSS}
T {minimum size, pmos 3x for the stack} 3120 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M73 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l290 lab=A2LS}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l291 lab=PH1}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l292 lab=VDD}
T {minimum size, pmos 3x for the stack} 3720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 160 0 0 {name=M74 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l293 lab=A2LS}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l294 lab=A2L}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l295 lab=PH1LFB}
C {devices/lab_pin.sym} 3620 160 0 1 {name=l296 lab=VDD}
T {minimum size, pmos 3x for the stack} 3720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 320 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 290 0 1 {name=l297 lab=A1LB}
C {devices/lab_pin.sym} 3620 350 0 1 {name=l298 lab=VSS}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l299 lab=A1L}
C {devices/lab_pin.sym} 3620 320 0 1 {name=l300 lab=VSS}
T {minimum size} 3720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 480 0 0 {name=M76 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 3620 510 0 1 {name=l302 lab=A1LB}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l303 lab=A1L}
C {devices/lab_pin.sym} 3620 480 0 1 {name=l304 lab=VDD}
T {minimum size} 3720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 640 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 610 0 1 {name=l305 lab=PH1L}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 3580 640 0 0 {name=l307 lab=A1LB}
C {devices/lab_pin.sym} 3620 640 0 1 {name=l308 lab=VSS}
T {minimum size, opens b1 fast} 3720 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=M78 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l310 lab=PH1L}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l311 lab=A1LB}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l312 lab=VDD}
T {l 0.5 ramps b1 gate over about 1.5 ns, within the vg copy's reach} 3720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 960 0 0 {name=M79 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l313 lab=PH1LB}
C {devices/lab_pin.sym} 3620 990 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l315 lab=PH1L}
C {devices/lab_pin.sym} 3620 960 0 1 {name=l316 lab=VSS}
T {l 2 so b1 pmos turns on after the nmos} 3720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1120 0 0 {name=M80 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1090 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 3620 1150 0 1 {name=l318 lab=PH1LB}
C {devices/lab_pin.sym} 3580 1120 0 0 {name=l319 lab=PH1L}
C {devices/lab_pin.sym} 3620 1120 0 1 {name=l320 lab=VDD}
T {fast rise opens b1} 3720 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1280 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1250 0 1 {name=l321 lab=PH1L}
C {devices/lab_pin.sym} 3600 1310 0 1 {name=l322 lab=VSS}
T {ramp load, 9 ff} 3720 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1440 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1410 0 1 {name=l323 lab=PH1LB}
C {devices/lab_pin.sym} 3600 1470 0 1 {name=l324 lab=VSS}
T {ramp load, 9 ff} 3720 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1600 0 0 {name=M81 L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1570 0 1 {name=l325 lab=PH1LX}
C {devices/lab_pin.sym} 3620 1630 0 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=l327 lab=PH1LB}
C {devices/lab_pin.sym} 3620 1600 0 1 {name=l328 lab=VSS}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 3720 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1760 0 0 {name=M82 L=0.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1730 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 3620 1790 0 1 {name=l330 lab=PH1LX}
C {devices/lab_pin.sym} 3580 1760 0 0 {name=l331 lab=PH1LB}
C {devices/lab_pin.sym} 3620 1760 0 1 {name=l332 lab=VDD}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 3720 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=M83 L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l333 lab=PH1LY}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l334 lab=VSS}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l335 lab=PH1LX}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l336 lab=VSS}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 4320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 160 0 0 {name=M84 L=0.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l338 lab=PH1LY}
C {devices/lab_pin.sym} 4180 160 0 0 {name=l339 lab=PH1LX}
C {devices/lab_pin.sym} 4220 160 0 1 {name=l340 lab=VDD}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 4320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 320 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l341 lab=PH1LFB}
C {devices/lab_pin.sym} 4220 350 0 1 {name=l342 lab=VSS}
C {devices/lab_pin.sym} 4180 320 0 0 {name=l343 lab=PH1LY}
C {devices/lab_pin.sym} 4220 320 0 1 {name=l344 lab=VSS}
T {minimum size} 4320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 480 0 0 {name=M86 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 450 0 1 {name=l345 lab=VDD}
C {devices/lab_pin.sym} 4220 510 0 1 {name=l346 lab=PH1LFB}
C {devices/lab_pin.sym} 4180 480 0 0 {name=l347 lab=PH1LY}
C {devices/lab_pin.sym} 4220 480 0 1 {name=l348 lab=VDD}
T {minimum size} 4320 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 640 0 0 {name=M87 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 610 0 1 {name=l349 lab=A2LB}
C {devices/lab_pin.sym} 4220 670 0 1 {name=l350 lab=VSS}
C {devices/lab_pin.sym} 4180 640 0 0 {name=l351 lab=A2L}
C {devices/lab_pin.sym} 4220 640 0 1 {name=l352 lab=VSS}
T {minimum size} 4320 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 800 0 0 {name=M88 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 770 0 1 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l354 lab=A2LB}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l355 lab=A2L}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l356 lab=VDD}
T {minimum size} 4320 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 960 0 0 {name=M89 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 930 0 1 {name=l357 lab=PH2L}
C {devices/lab_pin.sym} 4220 990 0 1 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 4180 960 0 0 {name=l359 lab=A2LB}
C {devices/lab_pin.sym} 4220 960 0 1 {name=l360 lab=VSS}
T {minimum size, switch gate is small} 4320 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1120 0 0 {name=M90 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1090 0 1 {name=l361 lab=VDD}
C {devices/lab_pin.sym} 4220 1150 0 1 {name=l362 lab=PH2L}
C {devices/lab_pin.sym} 4180 1120 0 0 {name=l363 lab=A2LB}
C {devices/lab_pin.sym} 4220 1120 0 1 {name=l364 lab=VDD}
T {minimum size, switch gate is small} 4320 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1280 0 0 {name=M91 L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1250 0 1 {name=l365 lab=PH2LX}
C {devices/lab_pin.sym} 4220 1310 0 1 {name=l366 lab=VSS}
C {devices/lab_pin.sym} 4180 1280 0 0 {name=l367 lab=PH2L}
C {devices/lab_pin.sym} 4220 1280 0 1 {name=l368 lab=VSS}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 4320 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1440 0 0 {name=M92 L=0.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1410 0 1 {name=l369 lab=VDD}
C {devices/lab_pin.sym} 4220 1470 0 1 {name=l370 lab=PH2LX}
C {devices/lab_pin.sym} 4180 1440 0 0 {name=l371 lab=PH2L}
C {devices/lab_pin.sym} 4220 1440 0 1 {name=l372 lab=VDD}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 4320 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1600 0 0 {name=M93 L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1570 0 1 {name=l373 lab=PH2LFB}
C {devices/lab_pin.sym} 4220 1630 0 1 {name=l374 lab=VSS}
C {devices/lab_pin.sym} 4180 1600 0 0 {name=l375 lab=PH2LX}
C {devices/lab_pin.sym} 4220 1600 0 1 {name=l376 lab=VSS}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 4320 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1760 0 0 {name=M94 L=0.9 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1730 0 1 {name=l377 lab=VDD}
C {devices/lab_pin.sym} 4220 1790 0 1 {name=l378 lab=PH2LFB}
C {devices/lab_pin.sym} 4180 1760 0 0 {name=l379 lab=PH2LX}
C {devices/lab_pin.sym} 4220 1760 0 1 {name=l380 lab=VDD}
T {l 0.9 for 0.6 ns non-overlap at ff_hot} 4320 1750 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 1440 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} 4800 1410 0 1 {name=l381 lab=CLKD}
C {devices/lab_pin.sym} 4800 1470 0 1 {name=l382 lab=VSS}
T {wire estimate} 4920 1430 0 0 0.2 0.2 {}
T {ph1b driver for the recharge switch} 5700 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -10 0 0 {name=M95 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -40 0 1 {name=ld2a lab=PH1B}
C {devices/lab_pin.sym} 6020 20 0 1 {name=ld2b lab=VSS}
C {devices/lab_pin.sym} 5980 -10 0 0 {name=ld2c lab=PH1}
C {devices/lab_pin.sym} 6020 -10 0 1 {name=ld2d lab=VSS}
T {minimum size, switch gate is small} 6120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 150 0 0 {name=M96 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 120 0 1 {name=ld8a lab=VDD}
C {devices/lab_pin.sym} 6020 180 0 1 {name=ld8b lab=PH1B}
C {devices/lab_pin.sym} 5980 150 0 0 {name=ld8c lab=PH1}
C {devices/lab_pin.sym} 6020 150 0 1 {name=ld8d lab=VDD}
T {minimum size, switch gate is small} 6120 140 0 0 0.2 0.2 {}
