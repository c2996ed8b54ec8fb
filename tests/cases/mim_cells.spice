* two cells, MIMs in either terminal order
.subckt feedback OUT VG RST VDD VSS
X1 VG OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 OUT VG sky130_fd_pr__cap_mim_m3_1
+ l=10 w=10
X3 VG OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 OUT VG 8.4fF
C2 VG VSS 1.2f
C3 VG
+ OUT 150a
C4 OUT VDD 0.3p
.ends feedback

.subckt comparator INP INN OUT VDD VSS
X1 INP mid sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 INN low sky130_fd_pr__cap_mim_m3_1 l=2 w=2
* the same nodes as the feedback capacitor, in another scope
C1 OUT VG 1e-15
C2 mid INP 0.33fF
C3 mid VSS 2.0e-16
.ends
