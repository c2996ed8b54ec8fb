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
xwires DET VG OUT DEC CLK FIRE_EN FIRE RST PH1 PH1B PH2 PH2B PH1L PH1LB PH2L VCOPY RES IBUF IBIAS
+ VCLAMP VCM VTH VREFP VREFN VSS stepic_wires
.ends stepic_core

.subckt stepic_channel DET VCLAMP VCM VTH VREFP VREFN IBIAS IBUF CLK RST FIRE_EN FIRE RES VDD VSS
xcore DET VCLAMP VCM VTH VREFP VREFN IBIAS IBUF CLK RST FIRE_EN FIRE RES VDD VSS VG OUT OUT
+ stepic_core
.ends stepic_channel

* lengths are from a channel 60 um wide and about 110 um tall, with the cells stacked along it;
* 0.1 fF/um is minimum-width metal1 or metal2 over field with both fringes, rounded up. VG is
* shielded on both sides, which makes it about 0.15 fF/um
.subckt stepic_wires DET VG OUT DEC CLK FIRE_EN FIRE RST PH1 PH1B PH2 PH2B PH1L PH1LB PH2L
+ VCOPY RES IBUF IBIAS VCLAMP VCM VTH VREFP VREFN VSS

* signal lines
* pin to the clamp, beside it
cdet DET VSS 1f
* clamp, amplifier input, Cfb, hold switch and packet top switch: 30 um shielded
cvg VG VSS 5f
* amplifier output to Cfb, the OUT load, the comparator and the follower: 50 um
cout OUT VSS 5f
* comparator to the phase generator: 20 um
cdec DEC VSS 2f
* phase generator to the packet: 20 um
cph1 PH1 VSS 2f
cph1b PH1B VSS 2f
cph1l PH1L VSS 2f
cph1lb PH1LB VSS 2f
cph2l PH2L VSS 2f
* phase generator to the packet and on to the hold switch: 40 um
cph2 PH2 VSS 4f
cph2b PH2B VSS 4f
* VG copy to the packet's phase 1 switch: 15 um
cvcopy VCOPY VSS 1.5f
* follower to the edge: 20 um
cres RES VSS 2f

* clock and control from the edge
* to the comparator and the phase generator: 40 um
cclk CLK VSS 4f
cfire_en FIRE_EN VSS 4f
* phase generator to the edge: 20 um
cfire FIRE VSS 2f
* to Cfb's switch and the hold's reset switch: 60 um
crst RST VSS 6f

* bias and references from the edge, each to one cell: 30 um, IBUF to two: 50 um
cibuf IBUF VSS 5f
cibias IBIAS VSS 3f
cvclamp VCLAMP VSS 3f
cvcm VCM VSS 3f
cvth VTH VSS 3f
cvrefp VREFP VSS 3f
cvrefn VREFN VSS 3f
.ends stepic_wires
