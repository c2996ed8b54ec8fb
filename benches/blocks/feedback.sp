* stepic feedback capacitor: reset switch leakage and reset settling
xdut vg out rst 0 stepic_feedback
vvg vg 0 0.55
vout out_src 0 dc 0.5 ac 1
rout out_src out 1

* open leakage, then a release onto a discharged OUT
xsettle vg2 out2 rst2 0 stepic_feedback
vvg2 vg2 0 0.55
vrst rst_src 0 pwl(0 0 10n 0 10.2n {vdd})
rrst rst_src rst2 1k
rrst_open rst 0 1k
.ic v(out2)=1.15

.control
set num_threads=1
dc vout 0.50 1.15 0.65
let leak = abs(i(vvg)) * 1e9
meas dc leak_low find leak at=0.50
meas dc leak_high find leak at=1.15

tran 50p 200n uic
let error = abs(v(out2) - 0.55)
meas tran settled_at when error=1m fall=last
let settle = 1e9 * (settled_at - 10.1n)
echo "reset_settle_ns = $&settle"

* capacitance from OUT to VG at 1 MHz, and the leakage into VG with its sign, for the
* channel model
op
let leak_vg_na = 1e9 * i(vvg)
echo "leak_vg_na = $&leak_vg_na"
ac lin 1 1meg 1meg
let cfb_ff = 1e15 * abs(i(vvg)) / (2 * pi * 1e6)
echo "cfb_ff = $&cfb_ff"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc

.end
