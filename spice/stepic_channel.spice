* stepic readout channel

* core with the virtual ground and both sides of OUT brought out, so that a bench can break
* the loop between the amplifier (OUTA) and its loads (OUT)
.subckt stepic_core DET VCLAMP VCM VTH VREFP VREFN IBIAS IBUF CLK RST FIRE_EN FIRE RES VDD VSS
+ VG OUTA OUT
xclamp DET VG VCLAMP VSS stepic_clamp
xota VG VCM OUTA IBIAS VDD VSS stepic_ota
xfeedback VG OUT RST VSS stepic_feedback
xcomparator OUT VTH CLK DEC VDD VSS stepic_comparator
xpacket VG IBUF VREFP VREFN CLK DEC FIRE_EN FIRE VDD VSS stepic_packet
xbuffer OUT RES IBUF VDD VSS stepic_buffer
.ends stepic_core

.subckt stepic_channel DET VCLAMP VCM VTH VREFP VREFN IBIAS IBUF CLK RST FIRE_EN FIRE RES VDD VSS
xcore DET VCLAMP VCM VTH VREFP VREFN IBIAS IBUF CLK RST FIRE_EN FIRE RES VDD VSS VG OUT OUT
+ stepic_core
.ends stepic_channel
