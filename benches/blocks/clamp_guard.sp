* stepic clamp: VG through a surge with the drain at vdet and 10 nA drawn into the integrator input
xdut det vg vclamp 0 stepic_clamp

* gate bias
vclamp vclamp_src 0 1.85
rclamp vclamp_src vclamp 1k

* detector bias stepping from rest to vdet, with the detector capacitance
vdet det_src 0 pwl(0 0.56 1u 0.56 1.01u {vdet})
rdet det_src det 1k
cdet det 0 200f

* integrator input: cfb to out, which the amplifier holds, and a 10 nA sink
* long mirror devices keep the sink near 10 nA with VG far above the diode
xcfb vg 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
iref 0 sink_gate 10n
xref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vsense vg sink_drain 0
xsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(vg) v(det) i(vsense)
tran 10n 40u
meas tran vg_peak_v max v(vg) from=1u to=40u
meas tran vg_end_v find v(vg) at=40u
meas tran det_end_v find v(det) at=40u
let last = length(i(vsense)) - 1
let sink = i(vsense)[last] * 1e9
echo "sink_na = $&sink"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc

.end
