* stepic ota: integrator loop phase margin at full load, by tian's method

* the integrator of the channel with its full load: the detector behind the clamp,
* cfb, the packet plate in phase 1 and about 200 ff at out. the integrator has no dc
* path at vg, so a 10 gohm resistor holds out 0.25 v above vg.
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

.control
set num_threads=1
save out outa i(vloop)
ac dec 40 1k 10g
let tv = -v(outa)/v(out)
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 1k 10g

* loop gain = (tv ti - 1) / (tv + ti + 2)
let ix = -i(vloop)
let ti = (1 - ix)/ix
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180 + phase_at_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
