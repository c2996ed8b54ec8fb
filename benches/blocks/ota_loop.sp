* stepic ota: integrator loop gain by tian's method, with and without the noise load

* the loop is broken at the amplifier output in two copies of the integrator,
* one with the noise load at out and one with parasitics alone. the integrator
* has no dc path at vg, so a 10 gohm resistor holds out 0.25 v above vg.

* full load: 150 ff mim and 50 ff of follower, comparator and wiring
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcms vcms 0 0.55
rcm vcms vcm 100
ib 0 ibias 10u
rib ibias 0 10meg
xdut vg vcm outa ibias vdd 0 stepic_ota
vloop out outa dc 0 ac 1
iloop 0 outa dc 0 ac 0
xcfb vg out sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
cpar out 0 50f
vofs out ofs dc 0.25
rdc ofs vg 10g
cdet det 0 200f
xclamp det gate vg 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
vclamp vclampg 0 1.85
rclamp vclampg gate 1k
xcpkt vcm pkb sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
vrefp vrefps 0 1.0
rrefp vrefps pkb 100

* parasitics alone at out
vsup_light vsup_light 0 {vdd}
rsup_light vsup_light vdd_light 1
vcms_light vcms_light 0 0.55
rcm_light vcms_light vcm_light 100
ib_light 0 ibias_light 10u
rib_light ibias_light 0 10meg
xdut_light vg_light vcm_light outa_light ibias_light vdd_light 0 stepic_ota
vloop_light out_light outa_light dc 0 ac 1
iloop_light 0 outa_light dc 0 ac 0
xcfb_light vg_light out_light sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
cpar_light out_light 0 40f
vofs_light out_light ofs_light dc 0.25
rdc_light ofs_light vg_light 10g
cdet_light det_light 0 200f
xclamp_light det_light gate_light vg_light 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
vclamp_light vclampg_light 0 1.85
rclamp_light vclampg_light gate_light 1k
xcpkt_light vcm_light pkb_light sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
vrefp_light vrefps_light 0 1.0
rrefp_light vrefps_light pkb_light 100

* open-loop gain: vg held at dc through 10 gohm and at ac ground by 1 f
vsup_ol vdd_ol 0 {vdd}
ib_ol 0 ibias_ol 10u
rib_ol ibias_ol 0 10meg
vcm_ol vcm_ol 0 dc 0.55 ac 1
xdut_ol vg_ol vcm_ol out_ol ibias_ol vdd_ol 0 stepic_ota
vofs_ol out_ol ofs_ol dc 0.25
rdc_ol ofs_ol vg_ol 10g
cac_ol vg_ol 0 1
cout_ol out_ol 0 200f

.control
set num_threads=1
save vg vcm out outa i(vloop) out_light outa_light i(vloop_light) out_ol vsup#branch
op
let supply = -i(vsup)*1e6
echo "supply_ua = $&supply"
let offset = (v(vg) - v(vcm))*1e3
echo "offset_mv = $&offset"

* voltage injection, then current injection
ac dec 40 1m 10g
let tv = -v(outa)/v(out)
let tv_light = -v(outa_light)/v(out_light)
let open_loop = db(v(out_ol))
meas ac dc_gain_db find open_loop at=1
alter vloop acmag=0
alter iloop acmag=1
alter vloop_light acmag=0
alter iloop_light acmag=1
ac dec 40 1m 10g

* loop gain = (tv ti - 1) / (tv + ti + 2)
let ix = -i(vloop)
let ti = (1 - ix)/ix
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf

let ix_light = -i(vloop_light)
let ti_light = (1 - ix_light)/ix_light
let loop_gain_light = (ac1.tv_light*ti_light - 1)/(ac1.tv_light + ti_light + 2)
let loop_db_light = db(loop_gain_light)
let loop_phase_light = 180*cph(loop_gain_light)/pi
meas ac ugf_light when loop_db_light=0 fall=1
meas ac phase_at_ugf_light find loop_phase_light at=ugf_light

let ugf_mhz = ugf/1e6
let phase_margin_deg = 180 + phase_at_ugf
let ugf_light_mhz = ugf_light/1e6
let phase_margin_light_deg = 180 + phase_at_ugf_light
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_light_mhz = $&ugf_light_mhz"
echo "phase_margin_light_deg = $&phase_margin_light_deg"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
