v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -600 0 0 {name=p1 lab=VG}
C {devices/ipin.sym} -1400 -560 0 0 {name=p2 lab=VCM}
C {devices/opin.sym} -1400 -520 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -1400 -480 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} -1400 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -1400 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -200 0 0 {name=MB1 L=4 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -230 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -1080 -170 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -1120 -200 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} -1080 -200 0 1 {name=l4 lab=VSS}
T {ibias diode, l 4 for matching} -1180 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -850 -200 0 0 {name=MB3 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -830 -230 0 1 {name=l5 lab=BIASP}
C {devices/lab_pin.sym} -830 -170 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -870 -200 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} -830 -200 0 1 {name=l8 lab=VSS}
T {half of mb1, 5 ua} -930 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -850 -750 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -830 -780 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -830 -720 0 1 {name=l10 lab=BIASP}
C {devices/lab_pin.sym} -870 -750 0 0 {name=l11 lab=BIASP}
C {devices/lab_pin.sym} -830 -750 0 1 {name=l12 lab=VDD}
T {biasp diode, l 2 puts the sources at 0.2 v overdrive} -930 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -750 0 0 {name=MC1 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -780 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -1080 -720 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -1120 -750 0 0 {name=l15 lab=BIASP}
C {devices/lab_pin.sym} -1080 -750 0 1 {name=l16 lab=VDD}
T {1 pf on biasp filters the bias chain's noise} -1180 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -750 0 0 {name=MP2 L=2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -780 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -580 -720 0 1 {name=l18 lab=BIASNC}
C {devices/lab_pin.sym} -620 -750 0 0 {name=l19 lab=BIASP}
C {devices/lab_pin.sym} -580 -750 0 1 {name=l20 lab=VDD}
T {5 ua into the fold replica} -680 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=MB5 L=1 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l21 lab=BIASNC}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l22 lab=NBR}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l23 lab=BIASNC}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l24 lab=VSS}
T {m5's current density, so its vgs cancels} -680 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -450 -200 0 0 {name=RB L=54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -450 -230 0 1 {name=l25 lab=NBR}
C {devices/lab_pin.sym} -450 -170 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -470 -200 0 1 {name=l27 lab=VSS}
T {l 54 holds the folds near 0.33 v, tracking r3 and r4} -405 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -350 -750 0 0 {name=MP3 L=3.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -330 -780 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} -330 -720 0 1 {name=l29 lab=BIASPC}
C {devices/lab_pin.sym} -370 -750 0 0 {name=l30 lab=BIASPC}
C {devices/lab_pin.sym} -330 -750 0 1 {name=l31 lab=VDD}
T {l 3.5 gives m9 and m10 0.29 v at ss_cold} -430 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -200 0 0 {name=MB6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 -230 0 1 {name=l32 lab=BIASPC}
C {devices/lab_pin.sym} -330 -170 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} -370 -200 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} -330 -200 0 1 {name=l35 lab=VSS}
T {l 4, 2.5 ua} -430 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -900 0 0 {name=M11 L=2 W=44 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -930 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 170 -870 0 1 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 130 -900 0 0 {name=l38 lab=BIASP}
C {devices/lab_pin.sym} 170 -900 0 1 {name=l39 lab=VDD}
T {56 ua tail, l 2 as mp1} 70 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 -650 0 0 {name=M1 L=0.75 W=72 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 70 -680 0 1 {name=l40 lab=TAIL}
C {devices/lab_pin.sym} 70 -620 0 1 {name=l41 lab=FOLDN}
C {devices/lab_pin.sym} 30 -650 0 0 {name=l42 lab=VG}
C {devices/lab_pin.sym} 70 -650 0 1 {name=l43 lab=TAIL}
T {w 72 for gm, l 0.75 keeps the gate small} -30 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -650 0 0 {name=M2 L=0.75 W=72 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l44 lab=TAIL}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l45 lab=FOLDP}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l46 lab=VCM}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l47 lab=TAIL}
T {matches m1, wells on tail} 220 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -900 0 0 {name=M9 L=2 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -930 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 670 -870 0 1 {name=l49 lab=TOPP}
C {devices/lab_pin.sym} 630 -900 0 0 {name=l50 lab=BIASP}
C {devices/lab_pin.sym} 670 -900 0 1 {name=l51 lab=VDD}
T {11 ua source, l 2 for low gm} 570 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -900 0 0 {name=M10 L=2 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -930 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 970 -870 0 1 {name=l53 lab=TOPN}
C {devices/lab_pin.sym} 930 -900 0 0 {name=l54 lab=BIASP}
C {devices/lab_pin.sym} 970 -900 0 1 {name=l55 lab=VDD}
T {matches m9} 870 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -650 0 0 {name=M7 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 670 -680 0 1 {name=l56 lab=TOPP}
C {devices/lab_pin.sym} 670 -620 0 1 {name=l57 lab=MIRROR}
C {devices/lab_pin.sym} 630 -650 0 0 {name=l58 lab=BIASPC}
C {devices/lab_pin.sym} 670 -650 0 1 {name=l59 lab=VDD}
T {low vt keeps biaspc off vss} 570 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -650 0 0 {name=M8 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 -680 0 1 {name=l60 lab=TOPN}
C {devices/lab_pin.sym} 970 -620 0 1 {name=l61 lab=OUT}
C {devices/lab_pin.sym} 930 -650 0 0 {name=l62 lab=BIASPC}
C {devices/lab_pin.sym} 970 -650 0 1 {name=l63 lab=VDD}
T {matches m7} 870 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -400 0 0 {name=M5 L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -430 0 1 {name=l64 lab=MIRROR}
C {devices/lab_pin.sym} 670 -370 0 1 {name=l65 lab=FOLDP}
C {devices/lab_pin.sym} 630 -400 0 0 {name=l66 lab=BIASNC}
C {devices/lab_pin.sym} 670 -400 0 1 {name=l67 lab=VSS}
T {w 24 for gain at out 0.5 v} 570 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -400 0 0 {name=M6 L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -430 0 1 {name=l68 lab=OUT}
C {devices/lab_pin.sym} 970 -370 0 1 {name=l69 lab=FOLDN}
C {devices/lab_pin.sym} 930 -400 0 0 {name=l70 lab=BIASNC}
C {devices/lab_pin.sym} 970 -400 0 1 {name=l71 lab=VSS}
T {matches m5} 870 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -150 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -180 0 1 {name=l72 lab=FOLDP}
C {devices/lab_pin.sym} 670 -120 0 1 {name=l73 lab=SINKP}
C {devices/lab_pin.sym} 630 -150 0 0 {name=l74 lab=MIRROR}
C {devices/lab_pin.sym} 670 -150 0 1 {name=l75 lab=VSS}
T {small gate keeps the mirror pole high} 570 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -150 0 0 {name=M4 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -180 0 1 {name=l76 lab=FOLDN}
C {devices/lab_pin.sym} 970 -120 0 1 {name=l77 lab=SINKN}
C {devices/lab_pin.sym} 930 -150 0 0 {name=l78 lab=MIRROR}
C {devices/lab_pin.sym} 970 -150 0 1 {name=l79 lab=VSS}
T {matches m3} 870 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 670 -50 0 0 {name=R3 L=6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 670 -80 0 1 {name=l80 lab=SINKP}
C {devices/lab_pin.sym} 670 -20 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 650 -50 0 1 {name=l82 lab=VSS}
T {3.3 kohm cuts the sinks' noise current} 715 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 970 -50 0 0 {name=R4 L=6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 970 -80 0 1 {name=l83 lab=SINKN}
C {devices/lab_pin.sym} 970 -20 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 950 -50 0 1 {name=l85 lab=VSS}
T {matches r3} 1015 -60 0 0 0.2 0.2 {}
