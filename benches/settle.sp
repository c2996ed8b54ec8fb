* stepic virtual ground settling after each packet at 1 uA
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

idetector 0 det_src 1u
vdetector det_src det_pin 0
cdetector det_pin 0 200f

* gear and KLU as in the transfer bench, and a 20 ps step for the settling edge itself
.options method=gear klu

.control
set num_threads=1
save v(clk_pin) v(fire_pin) v(xdut.xcore.dec) v(xdut.vg) v(xdut.xcore.ph2)
tran 20p 1.2u
let time_points = length(time)
let cycle_points = time_points * 40n / time[time_points - 1]
echo "time_points = $&time_points"
echo "cycle_points = $&cycle_points"
set filetype=binary
write settle.raw v(clk_pin) v(fire_pin) v(xdut.xcore.dec) v(xdut.vg) v(xdut.xcore.ph2)
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc

.end
