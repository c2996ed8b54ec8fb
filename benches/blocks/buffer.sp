* stepic residue follower: transfer over the integrator window and settling into 1 pF
xdut out res ibuf vdd_int 0 stepic_buffer
vsupply vdd 0 {vdd}
rsupply vdd vdd_int 1
vout out_src 0 pwl(0 0.60 200n 0.60 200.2n 0.85 400n 0.85)
rout out_src out 100
ibias 0 ibuf 10u
rbias 0 ibuf 10meg
cres res 0 1p

.control
set num_threads=1
dc vout 0.50 1.15 0.01
let gain = deriv(v(res))
meas dc res_low find v(res) at=0.50
meas dc res_high find v(res) at=1.15
meas dc gain_min min gain from=0.51 to=1.14
meas dc gain_max max gain from=0.51 to=1.14
meas dc gain_mid find gain at=0.80
meas dc res_mid find v(res) at=0.80
meas dc sink_low find i(vsupply) at=0.50
meas dc sink_mid find i(vsupply) at=0.80
let sink_ratio = sink_low / sink_mid
let sink = -1e6 * sink_mid
echo "res_low_v = $&res_low"
echo "res_high_v = $&res_high"
echo "res_mid_v = $&res_mid"
echo "sink_ratio = $&sink_ratio"
echo "sink_ua = $&sink"

tran 20p 400n
meas tran res_final find v(res) at=398n
let error = abs(v(res) - res_final)
meas tran settle_at when error=1m fall=last
let settle = 1e9 * (settle_at - 200.1n)
echo "settle_1mv_ns = $&settle"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
