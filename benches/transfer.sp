* stepic transfer: start-up, then one frame each at 10, 100, 500, 750 and 1000 nA
.include spice/stepic_channel.spice
.include benches/channel_pins.spice

xdut det_pin vclamp_pin vcm_pin vth_pin vrefp_pin vrefn_pin ibias_pin ibuf_pin clk_pin rst_pin
+ fire_en_pin fire_pin res_pin vdd_pin 0 stepic_channel

* clock edges at 10.1 ns + k x 40 ns, frames start at edge 25 (1010.1 ns)
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
rclk clk_src clk_pin 50
vrst rst_src 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
rrst rst_src rst_pin 1k
vfire_en fire_en_src 0 {vdd}
rfire_en fire_en_src fire_en_pin 1k

* detector, stepping at the frame boundaries
idetector 0 det_src pwl(0 10n 5010.0n 10n 5010.2n 100n 9010.0n 100n 9010.2n 500n
+ 13010.0n 500n 13010.2n 750n 17010.0n 750n 17010.2n 1u)
vdetector det_src det_pin 0
cdetector det_pin 0 200f

* integration shared by the channel transients, with a 0.5 ns step limit
.include benches/channel_integration.spice
.param step_limit=0.5n
.csparam step_limit={step_limit}

.control
set num_threads=1
save v(clk_pin) v(fire_pin) v(res_pin) v(xdut.xcore.dec) i(vdetector) v(vdd_src) i(vsupply) v(vclamp_src) i(vclamp)
+ v(vcm_src) i(vcm) v(vth_src) i(vth) v(vrefp_src) i(vrefp) v(ibias_pin) v(ibuf_pin)
+ v(clk_src) i(vclk)
tran 1n 21.02u 0 $&step_limit
let time_points = length(time)
let cycle_points = time_points * 40n / time[time_points - 1]
echo "time_points = $&time_points"
echo "cycle_points = $&cycle_points"
let power = -v(vdd_src)*i(vsupply) - v(vclamp_src)*i(vclamp) - v(vcm_src)*i(vcm)
+ - v(vth_src)*i(vth) - v(vrefp_src)*i(vrefp) + 10u*v(ibias_pin) + 10u*v(ibuf_pin)
+ - v(clk_src)*i(vclk)
set filetype=binary
write transfer.raw v(clk_pin) v(fire_pin) v(res_pin) v(xdut.xcore.dec) i(vdetector) power
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc

.end
