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
T {clkd delay, one slow stage} -180 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=CLKS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {l 7 with the 9 ff load sets clkd 2.8 ns at tt, 2.1 at ff_hot} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=CLKS}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {l 0.3 ends phase 2 soon after clk falls, for the copy's settling} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l9 lab=CLKS}
C {devices/lab_pin.sym} 0 350 0 1 {name=l10 lab=VSS}
T {slow ramp load, 9 ff} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l11 lab=CLKD}
C {devices/lab_pin.sym} 20 510 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -20 480 0 0 {name=l13 lab=CLKS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l14 lab=VSS}
T {minimum size} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 670 0 1 {name=l16 lab=CLKD}
C {devices/lab_pin.sym} -20 640 0 0 {name=l17 lab=CLKS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l18 lab=VDD}
T {minimum size} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l19 lab=CLKDB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l21 lab=CLKD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l22 lab=VSS}
T {minimum size} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 990 0 1 {name=l24 lab=CLKDB}
C {devices/lab_pin.sym} -20 960 0 0 {name=l25 lab=CLKD}
C {devices/lab_pin.sym} 20 960 0 1 {name=l26 lab=VDD}
T {minimum size} 120 950 0 0 0.2 0.2 {}
T {wire estimate} 120 1110 0 0 0.2 0.2 {}
T {fire latch, open while clkd is low} 420 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l30 lab=LP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 lab=DEC}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=VDD}
T {minimum size} 720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 620 190 0 1 {name=l34 lab=LP}
C {devices/lab_pin.sym} 580 160 0 0 {name=l35 lab=FIRE_EN}
C {devices/lab_pin.sym} 620 160 0 1 {name=l36 lab=VDD}
T {minimum size} 720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l37 lab=LP}
C {devices/lab_pin.sym} 620 350 0 1 {name=l38 lab=FIREB}
C {devices/lab_pin.sym} 580 320 0 0 {name=l39 lab=CLKD}
C {devices/lab_pin.sym} 620 320 0 1 {name=l40 lab=VDD}
T {clock next to the latch node} 720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l41 lab=FIREB}
C {devices/lab_pin.sym} 620 510 0 1 {name=l42 lab=LN1}
C {devices/lab_pin.sym} 580 480 0 0 {name=l43 lab=CLKDB}
C {devices/lab_pin.sym} 620 480 0 1 {name=l44 lab=VSS}
T {clock next to the latch node} 720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 1 {name=l45 lab=LN1}
C {devices/lab_pin.sym} 620 670 0 1 {name=l46 lab=LN2}
C {devices/lab_pin.sym} 580 640 0 0 {name=l47 lab=DEC}
C {devices/lab_pin.sym} 620 640 0 1 {name=l48 lab=VSS}
T {minimum size} 720 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l49 lab=LN2}
C {devices/lab_pin.sym} 620 830 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 580 800 0 0 {name=l51 lab=FIRE_EN}
C {devices/lab_pin.sym} 620 800 0 1 {name=l52 lab=VSS}
T {minimum size} 720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 1 {name=l53 lab=FIRE}
C {devices/lab_pin.sym} 620 990 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 580 960 0 0 {name=l55 lab=FIREB}
C {devices/lab_pin.sym} 620 960 0 1 {name=l56 lab=VSS}
T {minimum size} 720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1120 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1090 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l58 lab=FIRE}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l59 lab=FIREB}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l60 lab=VDD}
T {minimum size} 720 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1280 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 620 1310 0 1 {name=l62 lab=KP}
C {devices/lab_pin.sym} 580 1280 0 0 {name=l63 lab=FIRE}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l64 lab=VDD}
T {clocked keeper, minimum size} 720 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l65 lab=KP}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l66 lab=FIREB}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l67 lab=CLKDB}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l68 lab=VDD}
T {clocked keeper, minimum size} 720 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l69 lab=FIREB}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l70 lab=KN}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l71 lab=CLKD}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l72 lab=VSS}
T {clocked keeper, minimum size} 720 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1760 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l73 lab=KN}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l75 lab=FIRE}
C {devices/lab_pin.sym} 620 1760 0 1 {name=l76 lab=VSS}
T {clocked keeper, minimum size} 720 1750 0 0 0.2 0.2 {}
T {top plate phases} 1020 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l78 lab=PH2B}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l79 lab=CLKD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l80 lab=VDD}
T {minimum size} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l82 lab=PH2B}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l83 lab=FIRE}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l84 lab=VDD}
T {minimum size} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l86 lab=PH2B}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l87 lab=PH1B}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l88 lab=VDD}
T {minimum size} 1320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l89 lab=PH2B}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l90 lab=N2A}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l91 lab=FIRE}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l92 lab=VSS}
T {minimum size} 1320 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l93 lab=N2A}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l94 lab=N2B}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l95 lab=CLKD}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l96 lab=VSS}
T {minimum size} 1320 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l97 lab=N2B}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l99 lab=PH1B}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l100 lab=VSS}
T {minimum size} 1320 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l101 lab=PH2}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l103 lab=PH2B}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l104 lab=VSS}
T {minimum size} 1320 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l106 lab=PH2}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l107 lab=PH2B}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l108 lab=VDD}
T {minimum size} 1320 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1280 0 0 {name=M27 L=0.55 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1220 1310 0 1 {name=l110 lab=N1A}
C {devices/lab_pin.sym} 1180 1280 0 0 {name=l111 lab=CLKD}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l112 lab=VDD}
T {l 0.55 for 0.57 ns non-overlap 2 to 1 at fs_hot_high} 1320 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=M28 L=0.55 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l113 lab=N1A}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l114 lab=PH1}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l115 lab=PH2}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l116 lab=VDD}
T {l 0.55 for 0.57 ns non-overlap 2 to 1 at fs_hot_high} 1320 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l117 lab=PH1}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l119 lab=CLKD}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l120 lab=VSS}
T {minimum size} 1320 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1760 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l121 lab=PH1}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l123 lab=PH2}
C {devices/lab_pin.sym} 1220 1760 0 1 {name=l124 lab=VSS}
T {minimum size} 1320 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l125 lab=PH1B}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l127 lab=PH1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l128 lab=VSS}
T {minimum size} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M32 L=1.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l130 lab=PH1B}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l131 lab=PH1}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l132 lab=VDD}
T {l 1.6 for 0.6 ns non-overlap 1 to 2 at ff_hot} 1920 150 0 0 0.2 0.2 {}
T {bottom plate phases} 2220 -75 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l133 lab=PH2LB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l135 lab=PH2L}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l136 lab=VSS}
T {minimum size} 2520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 160 0 0 {name=M34 L=2.4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l138 lab=PH2LB}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l139 lab=PH2L}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l140 lab=VDD}
T {l 2.4 for 0.6 ns bottom non-overlap 2 to 1 at ff_hot} 2520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 320 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l142 lab=A1LB}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l143 lab=PH2B}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l144 lab=VDD}
T {minimum size} 2520 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 480 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l146 lab=A1LB}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l147 lab=PH2LB}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l148 lab=VDD}
T {minimum size} 2520 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 640 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 610 0 1 {name=l149 lab=A1LB}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l150 lab=N3A}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l151 lab=PH2B}
C {devices/lab_pin.sym} 2420 640 0 1 {name=l152 lab=VSS}
T {minimum size} 2520 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l153 lab=N3A}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l155 lab=PH2LB}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l156 lab=VSS}
T {minimum size} 2520 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l157 lab=PH1L}
C {devices/lab_pin.sym} 2420 990 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l159 lab=A1LB}
C {devices/lab_pin.sym} 2420 960 0 1 {name=l160 lab=VSS}
T {minimum size, opens b1 fast} 2520 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1120 0 0 {name=M40 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1090 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 2420 1150 0 1 {name=l162 lab=PH1L}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l163 lab=A1LB}
C {devices/lab_pin.sym} 2420 1120 0 1 {name=l164 lab=VDD}
T {l 0.5 ramps b1 gate over about 1.5 ns, within the vg copy's reach} 2520 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1280 0 0 {name=M41 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1250 0 1 {name=l165 lab=PH1LB}
C {devices/lab_pin.sym} 2420 1310 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 2380 1280 0 0 {name=l167 lab=PH1L}
C {devices/lab_pin.sym} 2420 1280 0 1 {name=l168 lab=VSS}
T {l 1 so b1 pmos turns on after the nmos} 2520 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1440 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1410 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l170 lab=PH1LB}
C {devices/lab_pin.sym} 2380 1440 0 0 {name=l171 lab=PH1L}
C {devices/lab_pin.sym} 2420 1440 0 1 {name=l172 lab=VDD}
T {fast rise opens b1} 2520 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1600 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1570 0 1 {name=l173 lab=PH1L}
C {devices/lab_pin.sym} 2400 1630 0 1 {name=l174 lab=VSS}
T {ramp load, 9 ff} 2520 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1760 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1730 0 1 {name=l175 lab=PH1LB}
C {devices/lab_pin.sym} 2400 1790 0 1 {name=l176 lab=VSS}
T {ramp load, 9 ff} 2520 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M43 L=2.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l177 lab=PH1LD}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l179 lab=PH1LB}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l180 lab=VSS}
T {l 2.5 delays ph2l after b1 opens} 3120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 160 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l182 lab=PH1LD}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l183 lab=PH1LB}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l184 lab=VDD}
T {minimum size} 3120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=M45 L=0.8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l186 lab=N4A}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l187 lab=PH1}
C {devices/lab_pin.sym} 3020 320 0 1 {name=l188 lab=VDD}
T {l 0.8 for 0.7 ns bottom non-overlap 1 to 2 at ff_hot} 3120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 480 0 0 {name=M46 L=0.8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l189 lab=N4A}
C {devices/lab_pin.sym} 3020 510 0 1 {name=l190 lab=PH2L}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l191 lab=PH1LD}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l192 lab=VDD}
T {l 0.8 for 0.7 ns bottom non-overlap 1 to 2 at ff_hot} 3120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 610 0 1 {name=l193 lab=PH2L}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l195 lab=PH1}
C {devices/lab_pin.sym} 3020 640 0 1 {name=l196 lab=VSS}
T {w 0.84 takes ph2l down soon after ph1 rises} 3120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l197 lab=PH2L}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l199 lab=PH1LD}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l200 lab=VSS}
T {minimum size} 3120 790 0 0 0.2 0.2 {}
T {wiring estimates until drawn, 0.1 fF/um of metal1} 3200 -75 0 0 0.3 0.3 {}
C {devices/capa.sym} 3200 0 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=lw1 lab=CLKD}
C {devices/lab_pin.sym} 3200 30 0 1 {name=lw2 lab=VSS}
T {runs the delay row to eleven gates, about 30 um} 3260 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 120 0 0 {name=Cw2 m=1 value=1.5f}
C {devices/lab_pin.sym} 3200 90 0 1 {name=lw3 lab=CLKDB}
C {devices/lab_pin.sym} 3200 150 0 1 {name=lw4 lab=VSS}
T {four gates along the row, 15 um} 3260 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 240 0 0 {name=Cw3 m=1 value=1.5f}
C {devices/lab_pin.sym} 3200 210 0 1 {name=lw5 lab=CLKS}
C {devices/lab_pin.sym} 3200 270 0 1 {name=lw6 lab=VSS}
T {five terminals along the row, 15 um} 3260 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 360 0 0 {name=Cw4 m=1 value=1.5f}
C {devices/lab_pin.sym} 3200 330 0 1 {name=lw7 lab=FIREB}
C {devices/lab_pin.sym} 3200 390 0 1 {name=lw8 lab=VSS}
T {latch to six gates, 15 um} 3260 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 480 0 0 {name=Cw5 m=1 value=1.5f}
C {devices/lab_pin.sym} 3200 450 0 1 {name=lw9 lab=A1LB}
C {devices/lab_pin.sym} 3200 510 0 1 {name=lw10 lab=VSS}
T {five terminals, 15 um} 3260 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 600 0 0 {name=Cw6 m=1 value=1.5f}
C {devices/lab_pin.sym} 3200 570 0 1 {name=lw11 lab=PH1LD}
C {devices/lab_pin.sym} 3200 630 0 1 {name=lw12 lab=VSS}
T {four terminals, 15 um} 3260 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 720 0 0 {name=Cw7 m=1 value=1.5f}
C {devices/lab_pin.sym} 3200 690 0 1 {name=lw13 lab=PH2LB}
C {devices/lab_pin.sym} 3200 750 0 1 {name=lw14 lab=VSS}
T {four terminals, 15 um} 3260 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 840 0 0 {name=Cw8 m=1 value=1f}
C {devices/lab_pin.sym} 3200 810 0 1 {name=lw15 lab=LP}
C {devices/lab_pin.sym} 3200 870 0 1 {name=lw16 lab=VSS}
T {three terminals, 10 um} 3260 830 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 960 0 0 {name=Cw9 m=1 value=0.5f}
C {devices/lab_pin.sym} 3200 930 0 1 {name=lw17 lab=LN1}
C {devices/lab_pin.sym} 3200 990 0 1 {name=lw18 lab=VSS}
T {between neighbouring devices, 5 um} 3260 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1080 0 0 {name=Cw10 m=1 value=0.5f}
C {devices/lab_pin.sym} 3200 1050 0 1 {name=lw19 lab=LN2}
C {devices/lab_pin.sym} 3200 1110 0 1 {name=lw20 lab=VSS}
T {between neighbouring devices, 5 um} 3260 1070 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1200 0 0 {name=Cw11 m=1 value=0.5f}
C {devices/lab_pin.sym} 3200 1170 0 1 {name=lw21 lab=KP}
C {devices/lab_pin.sym} 3200 1230 0 1 {name=lw22 lab=VSS}
T {between neighbouring devices, 5 um} 3260 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1320 0 0 {name=Cw12 m=1 value=0.5f}
C {devices/lab_pin.sym} 3200 1290 0 1 {name=lw23 lab=KN}
C {devices/lab_pin.sym} 3200 1350 0 1 {name=lw24 lab=VSS}
T {between neighbouring devices, 5 um} 3260 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1440 0 0 {name=Cw13 m=1 value=0.5f}
C {devices/lab_pin.sym} 3200 1410 0 1 {name=lw25 lab=N1A}
C {devices/lab_pin.sym} 3200 1470 0 1 {name=lw26 lab=VSS}
T {between neighbouring devices, 5 um} 3260 1430 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1560 0 0 {name=Cw14 m=1 value=0.5f}
C {devices/lab_pin.sym} 3200 1530 0 1 {name=lw27 lab=N2A}
C {devices/lab_pin.sym} 3200 1590 0 1 {name=lw28 lab=VSS}
T {between neighbouring devices, 5 um} 3260 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1680 0 0 {name=Cw15 m=1 value=0.5f}
C {devices/lab_pin.sym} 3200 1650 0 1 {name=lw29 lab=N2B}
C {devices/lab_pin.sym} 3200 1710 0 1 {name=lw30 lab=VSS}
T {between neighbouring devices, 5 um} 3260 1670 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1800 0 0 {name=Cw16 m=1 value=0.5f}
C {devices/lab_pin.sym} 3200 1770 0 1 {name=lw31 lab=N3A}
C {devices/lab_pin.sym} 3200 1830 0 1 {name=lw32 lab=VSS}
T {between neighbouring devices, 5 um} 3260 1790 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1920 0 0 {name=Cw17 m=1 value=0.5f}
C {devices/lab_pin.sym} 3200 1890 0 1 {name=lw33 lab=N4A}
C {devices/lab_pin.sym} 3200 1950 0 1 {name=lw34 lab=VSS}
T {between neighbouring devices, 5 um} 3260 1910 0 0 0.2 0.2 {}
