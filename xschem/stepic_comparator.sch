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
T {input filters} -740 -500 0 0 0.3 0.3 {}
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
T {strongarm} -40 -400 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=M0 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 130 300 0 0 {name=l28 lab=CLK}
C {devices/lab_pin.sym} 170 330 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 170 300 0 1 {name=l30 lab=VSS}
T {W 2, so the charge it leaves on TAIL as CLK falls stays inside the rails} 195 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l31 lab=OUTN_L}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l32 lab=OUTP_L}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l33 lab=DRAIN_N}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l34 lab=VSS}
T {standard Vt. DRAIN_N has no reset device, and M3 leaves it about 0.3 V below VDD while CLK is low, so the pair's turn-on kick stays under VDD} 45 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l35 lab=OUTP_L}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l36 lab=OUTN_L}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l37 lab=DRAIN_P}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l38 lab=VSS}
T {matches M3} 345 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l40 lab=OUTP_L}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l41 lab=OUTN_L}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l42 lab=VDD}
T {lvt, turns on early at 1.62 V} 45 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l44 lab=OUTN_L}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l45 lab=OUTP_L}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l46 lab=VDD}
T {matches M5} 345 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -300 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -330 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l48 lab=CLK}
C {devices/lab_pin.sym} 670 -270 0 1 {name=l49 lab=OUTN_L}
C {devices/lab_pin.sym} 670 -300 0 1 {name=l50 lab=VDD}
T {least width, least charge into OUTN_L as CLK rises} 695 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l52 lab=CLK}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l53 lab=OUTP_L}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l54 lab=VDD}
T {matches M7} 945 -310 0 0 0.2 0.2 {}
T {inverters} 1210 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -300 0 0 {name=M13 L=0.35 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 -330 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l56 lab=OUTP_L}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l57 lab=SET_DEC}
C {devices/lab_pin.sym} 1270 -300 0 1 {name=l58 lab=VDD}
T {lvt, pulls up before the fast fall of OUTP_L can drag SET_DEC below VSS} 1295 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l59 lab=SET_DEC}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l60 lab=OUTP_L}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l62 lab=VSS}
T {least width, so the switching point stays below the common-mode dip} 1295 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M15 L=0.35 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l64 lab=OUTN_L}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l65 lab=CLR_DEC}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l66 lab=VDD}
T {matches M13} 1545 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l67 lab=CLR_DEC}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l68 lab=OUTN_L}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l70 lab=VSS}
T {matches M14} 1545 -110 0 0 0.2 0.2 {}
T {latch} 1810 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -300 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -330 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l72 lab=DECB}
C {devices/lab_pin.sym} 1870 -270 0 1 {name=l73 lab=DEC}
C {devices/lab_pin.sym} 1870 -300 0 1 {name=l74 lab=VDD}
T {keeper, least width} 1895 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -130 0 1 {name=l75 lab=DEC}
C {devices/lab_pin.sym} 1830 -100 0 0 {name=l76 lab=DECB}
C {devices/lab_pin.sym} 1870 -70 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1870 -100 0 1 {name=l78 lab=VSS}
T {keeper, least width} 1895 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l80 lab=DEC}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l81 lab=DECB}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l82 lab=VDD}
T {matches M17} 2145 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l83 lab=DECB}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l84 lab=DEC}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l86 lab=VSS}
T {matches M18} 2145 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l87 lab=DECB}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l88 lab=SET_DEC}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l90 lab=VSS}
T {sets with M23, W 0.5 loads SET_DEC less than W 1 for the same speed} 2445 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -100 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -130 0 1 {name=l91 lab=DEC}
C {devices/lab_pin.sym} 2630 -100 0 0 {name=l92 lab=CLR_DEC}
C {devices/lab_pin.sym} 2670 -70 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2670 -100 0 1 {name=l94 lab=VSS}
T {matches M21, clears with M24} 2695 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l96 lab=SET_DEC}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l97 lab=DEC}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l98 lab=VSS}
T {follower lifts DEC as M21 pulls DECB down, so that neither node is left to a keeper, which would let it dip past a rail. W 1, twice M21, as a follower has less gate drive} 2445 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -300 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -330 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2630 -300 0 0 {name=l100 lab=CLR_DEC}
C {devices/lab_pin.sym} 2670 -270 0 1 {name=l101 lab=DECB}
C {devices/lab_pin.sym} 2670 -300 0 1 {name=l102 lab=VSS}
T {matches M23} 2695 -310 0 0 0.2 0.2 {}
T {wire loads, 0.1 fF/um of metal1 in a cell about 17 um a side} -540 400 0 0 0.3 0.3 {}
C {devices/capa.sym} -500 500 0 0 {name=Cw1 m=1 value=1f}
C {devices/lab_pin.sym} -500 470 0 1 {name=l103 lab=OUT_G}
C {devices/lab_pin.sym} -500 530 0 1 {name=l104 lab=VSS}
T {10 um, resistor to M1 and M11} -460 490 0 0 0.2 0.2 {}
C {devices/capa.sym} -500 700 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} -500 670 0 1 {name=l105 lab=VTH_G}
C {devices/lab_pin.sym} -500 730 0 1 {name=l106 lab=VSS}
T {matches Cw1} -460 690 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 500 0 0 {name=Cw3 m=1 value=0.8f}
C {devices/lab_pin.sym} -100 470 0 1 {name=l107 lab=TAIL}
C {devices/lab_pin.sym} -100 530 0 1 {name=l108 lab=VSS}
T {8 um, along the pair} -60 490 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 700 0 0 {name=Cw4 m=1 value=0.5f}
C {devices/lab_pin.sym} -100 670 0 1 {name=l109 lab=DRAIN_N}
C {devices/lab_pin.sym} -100 730 0 1 {name=l110 lab=VSS}
T {5 um, M1 to M3} -60 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 700 0 0 {name=Cw5 m=1 value=0.5f}
C {devices/lab_pin.sym} 300 670 0 1 {name=l111 lab=DRAIN_P}
C {devices/lab_pin.sym} 300 730 0 1 {name=l112 lab=VSS}
T {matches Cw4} 340 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 500 0 0 {name=Cw6 m=1 value=1.2f}
C {devices/lab_pin.sym} 300 470 0 1 {name=l113 lab=OUTN_L}
C {devices/lab_pin.sym} 300 530 0 1 {name=l114 lab=VSS}
T {12 um, latch, cross gates and inverter} 340 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 500 0 0 {name=Cw7 m=1 value=1.2f}
C {devices/lab_pin.sym} 700 470 0 1 {name=l115 lab=OUTP_L}
C {devices/lab_pin.sym} 700 530 0 1 {name=l116 lab=VSS}
T {matches Cw6} 740 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 700 0 0 {name=Cw8 m=1 value=0.5f}
C {devices/lab_pin.sym} 700 670 0 1 {name=l117 lab=SET_DEC}
C {devices/lab_pin.sym} 700 730 0 1 {name=l118 lab=VSS}
T {5 um, inverter to M21 and M23} 740 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 500 0 0 {name=Cw9 m=1 value=0.5f}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l119 lab=CLR_DEC}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l120 lab=VSS}
T {matches Cw8} 1140 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 700 0 0 {name=Cw10 m=1 value=0.5f}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l121 lab=DECB}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l122 lab=VSS}
T {5 um inside the latch} 1140 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 500 0 0 {name=Cw11 m=1 value=1f}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l123 lab=DEC}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l124 lab=VSS}
T {10 um, latch to pin} 1540 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 700 0 0 {name=Cw12 m=1 value=3f}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l125 lab=CLK}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l126 lab=VSS}
T {30 um, tail, reset devices and dummies} 1540 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 500 0 0 {name=Cw13 m=1 value=0.3f}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l127 lab=OUT}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l128 lab=VSS}
T {3 um, pin to R1} 1940 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 700 0 0 {name=Cw14 m=1 value=0.3f}
C {devices/lab_pin.sym} 1900 670 0 1 {name=l129 lab=VTH}
C {devices/lab_pin.sym} 1900 730 0 1 {name=l130 lab=VSS}
T {matches Cw13} 1940 690 0 0 0.2 0.2 {}
