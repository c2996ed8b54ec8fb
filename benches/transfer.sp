* stepic transfer: one start-up, then one frame each at 10, 100, 500, 750 and 1000 nA
.include spice/stepic_channel.spice
.include benches/channel_pins.spice

xdut det_pin vclamp_pin vcm_pin vth_pin vrefp_pin vrefn_pin ibias_pin ibuf_pin clk_pin rst_pin
+ fire_en_pin fire_pin res_pin vdd_pin 0 stepic_channel

* clock edges at 10.1 ns + k x 40 ns, frames start at edge 25 (1010.1 ns)
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
rclk clk_src clk_pin 50
vrst rst_src 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
rrst rst_src rst_pin 1k

* detector, stepping at the frame boundaries
idetector 0 det_src pwl(0 10n 5010.0n 10n 5010.2n 100n 9010.0n 100n 9010.2n 500n
+ 13010.0n 500n 13010.2n 750n 17010.0n 750n 17010.2n 1u)
vdetector det_src det_pin 0
cdetector det_pin 0 200f

* gear with a 0.5 ns step limit and breakpoints around CLKD: without them, steps of 0.5 to 1 ns
* across the internal CLKD edge flipped the FIRE latch at the cold corners. With the default
* reltol of 1e-3, D at 1 uA moved by up to 0.07 packets between step limits; 3e-4 holds it
* within 0.0024 packets when the limit is halved
.options method=gear reltol=3e-4
.param step_limit=0.5n
.csparam step_limit={step_limit}

* ngspice takes breakpoints only at source edges, and CLKD is internal: this source, on a net
* of its own, adds breakpoints from 1.5 to 5 ns after every CLK edge, so no long step spans the
* FIRE latch's clock edge at any corner
vguard_a guard_a 0 pulse(0 1 11.6n 0.1n 0.1n 0.6n 40n)
vguard_b guard_b 0 pulse(0 1 12.8n 0.1n 0.1n 0.6n 40n)
vguard_c guard_c 0 pulse(0 1 14.0n 0.1n 0.1n 0.6n 40n)
rguard_a guard_a 0 1k
rguard_b guard_b 0 1k
rguard_c guard_c 0 1k

.control
set num_threads=1
save v(clk_pin) v(fire_pin) v(res_pin) v(xdut.xcore.dec) i(vdetector) v(vdd_src) i(vsupply) v(vclamp_src) i(vclamp)
+ v(vcm_src) i(vcm) v(vth_src) i(vth) v(vrefp_src) i(vrefp) v(ibias_pin) v(ibuf_pin)
+ v(fire_en_src) i(vfire_en) v(clk_src) i(vclk) v(rst_src) i(vrst)
tran 1n 21.02u 0 $&step_limit
let power = -v(vdd_src)*i(vsupply) - v(vclamp_src)*i(vclamp) - v(vcm_src)*i(vcm)
+ - v(vth_src)*i(vth) - v(vrefp_src)*i(vrefp) + 10u*v(ibias_pin) + 10u*v(ibuf_pin)
+ - v(fire_en_src)*i(vfire_en) - v(clk_src)*i(vclk) - v(rst_src)*i(vrst)
set filetype=binary
write transfer.raw v(clk_pin) v(fire_pin) v(res_pin) v(xdut.xcore.dec) i(vdetector) power
.endc

.end
