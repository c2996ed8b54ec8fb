* stepic clamp: triode resistance in normal use and source voltage with the drain at vdet
vclamp vclamp 0 1.85
rclamp vclamp vclamp_int 1k

* normal use, virtual ground held at VCM
xtriode det1 vg1 vclamp_int 0 stepic_clamp
vvg vg1 0 0.55
vdet det1 0 0.56

* surge, drain at vdet and the source loaded by the packets' pull
xsurge det2 vg2 vclamp_int 0 stepic_clamp
vsurge det2 0 {vdet}
isink vg2 0 1u

.control
set num_threads=1
op
let r = 0.01 / abs(i(vdet))
echo "r_triode_ohm = $&r"
dc isink 1u 10n -10n
meas dc vg_surge_1ua find v(vg2) at=1u
meas dc vg_surge_100na find v(vg2) at=100n
meas dc vg_surge_10na find v(vg2) at=10n
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc

.end
