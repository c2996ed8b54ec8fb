* stepic avalanche surge: input voltage, recovery and the surge charge counted
.include spice/stepic_channel.spice
.include benches/channel_pins.spice

xdut det_pin vclamp_pin vcm_pin vth_pin vrefp_pin vrefn_pin ibias_pin ibuf_pin clk_pin rst_pin
+ fire_en_pin fire_pin res_pin vdd_pin 0 stepic_channel

vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
rclk clk_src clk_pin 50
vrst rst_src 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
rrst rst_src rst_pin 1k
vfire_en fire_en_src 0 {vdd}
rfire_en fire_en_src fire_en_pin 1k

* detector with a 100 uA, 100 ns surge whose source can't lift DET above vdet
* detector current, 100 nA unless a row asks for another
.param idet=100n
idetector 0 det_src {idet}

* second surge: it starts past the record unless a run sets second_surge, and stop_time must
* then leave room for its recovery
.param second_surge=1
.param stop_time=12.2u
.csparam stop_time={stop_time}
vsurge_gate surge_gate 0 pwl(0 0 5030n 0 5031n 1 5131n 1 5132n 0 {second_surge} 0
+ {second_surge + 1n} 1 {second_surge + 101n} 1 {second_surge + 102n} 0)
bsurge 0 surge_out i = 100u * v(surge_gate) * max(0, min(1, ({vdet} - v(det_pin)) / 0.1))
vsurge surge_out det_src 0
vdetector det_src det_pin 0

* the surge's charge, integrated by the solver on 1 pF: trapezoids through the sampled current
* were off by up to 4.5 fC where the source throttles against each packet's kick
fsurge 0 surge_charge vsurge 1
csurge surge_charge 0 1p
rsurge surge_charge 0 1e12
cdetector det_pin 0 200f

* integration as in the transfer bench
.include benches/channel_integration.spice
.param step_limit=0.5n
.csparam step_limit={step_limit}

.control
set num_threads=1
save v(clk_pin) v(fire_pin) v(res_pin) i(vdetector) v(surge_charge) v(xdut.vg) v(surge_gate) v(xdut.xcore.dec)
tran 1n $&stop_time 0 $&step_limit
let time_points = length(time)
let cycle_points = time_points * 40n / time[time_points - 1]
echo "time_points = $&time_points"
echo "cycle_points = $&cycle_points"
set filetype=binary
write surge.raw v(clk_pin) v(fire_pin) v(res_pin) i(vdetector) v(surge_charge) v(xdut.vg) v(surge_gate) v(xdut.xcore.dec)
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc

.end
