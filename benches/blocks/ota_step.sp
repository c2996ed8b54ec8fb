* stepic ota: virtual ground settling after one 50 fc packet, full load at out

* supply, reference and bias
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcms vcms 0 0.55
rcm vcms vcm 100
ib 0 ibias 10u
rib ibias 0 10meg

* integrator with its feedback capacitor and output load
xdut vg vcm out ibias vdd 0 stepic_ota
xcfb vg out sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
cpar out 0 50f

* the integrator has no dc path at vg, so a 10 gohm resistor holds the
* operating point with out 0.25 v above vg, near the middle of its window
vofs out ofs dc 0.25
rdc ofs vg 10g

* detector behind the clamp
cdet det 0 200f
xclamp det vg gate 0 stepic_clamp
vclamp vclampg 0 1.85
rclamp vclampg gate 1k

* packet plate on vg, far plate stepped from vrefp to vrefn
xcpkt vg pkb sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
vstep steps 0 pwl(0 1.0 5n 1.0 5.2n 0)
rstep steps pkb 100

.control
set num_threads=1
save vg
tran 5p 105n 0 20p
meas tran vg_rest find v(vg) at=4.9n
meas tran vg_final find v(vg) at=105n
meas tran vg_min min v(vg) from=5n to=105n
let vg_error = abs(v(vg) - vg_final)
meas tran t_last when vg_error=0.005 cross=last
let vg_settle_ns = (t_last - 5n)*1e9
let vg_jump_mv = (vg_rest - vg_min)*1e3
echo "vg_jump_mv = $&vg_jump_mv"
echo "vg_settle_ns = $&vg_settle_ns"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
