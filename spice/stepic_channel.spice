* stepic readout channel

* core with the virtual ground and both sides of OUT brought out, so that a bench can break
* the loop between the amplifier (OUTA) and its loads (OUT)
.subckt stepic_core DET VCLAMP VCM VTH VREFP VREFN IBIAS IBUF CLK RST FIRE_EN FIRE RES VDD VSS
+ VG OUTA OUT
xclamp DET VG VCLAMP VSS stepic_clamp
xota VG VCM OUTA IBIAS VDD VSS stepic_ota
xfeedback VG OUT RST VSS stepic_feedback
xcomparator OUT VTH CLK DEC VDD VSS stepic_comparator
xphases CLK DEC FIRE_EN FIRE PH1 PH1B PH2 PH2B PH1L PH1LB PH2L VDD VSS stepic_phases
xvgcopy VG VCOPY VCOPY PH2 PH2B RST IBUF VDD VSS stepic_vgcopy
xpacket VG VCOPY VREFP VREFN PH1 PH1B PH2 PH2B PH1L PH1LB PH2L VDD VSS stepic_packet
xbuffer OUT RES IBUF VDD VSS stepic_buffer
.ends stepic_core

.subckt stepic_channel DET VCLAMP VCM VTH VREFP VREFN IBIAS IBUF CLK RST FIRE_EN FIRE RES VDD VSS
xcore DET VCLAMP VCM VTH VREFP VREFN IBIAS IBUF CLK RST FIRE_EN FIRE RES VDD VSS VG OUT OUT
+ stepic_core
.ends stepic_channel
