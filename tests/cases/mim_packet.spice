* stepic_packet, extracted by Magic
.subckt stepic_packet VG VCOPY VREFP VREFN PH1 PH1B PH2 PH2B PH1L PH1LB PH2L VDD VSS
X0 VCOPY PH1 top VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 top bot sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 top PH2 VG VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw39 VCOPY top 2.1262e-16
Cw52 VSS bot 2.64099e-15
Cw53 VSS top 1.26887e-15
Cw54 bot top 2.5894e-15
.ends stepic_packet
