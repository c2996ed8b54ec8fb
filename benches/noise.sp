* stepic input noise at 10 nA from .noise, packet in phase 1
* The kit gives a fully-on nfet_g5v0d10v5 negative or wrong thermal noise, so the post
* replaces the clamp's term with 4kT/Ron through the clamp-to-RES transimpedance of an AC run.
* The VG copy's own noise is sampled onto the packet's top plate at the end of phase 1, which
* .noise does not see. A second .noise run reads its devices' density at VCOPY, with the plate
* on VCOPY as in phase 1, and the post takes the integrated variance as the sampled one, plus
* the kT/C of the copy's hold capacitor, whose switch is open in this run.
.include spice/stepic_channel.spice
.include benches/channel_pins.spice

xdut det_pin vclamp_pin vcm_pin vth_pin vrefp_pin vrefn_pin ibias_pin ibuf_pin clk_pin rst_pin
+ fire_en_pin fire_pin res_pin vdd_pin 0 vg out out stepic_core

vclk clk_src 0 0
rclk clk_src clk_pin 50
vrst rst_src 0 0
rrst rst_src rst_pin 1k
vfire_en fire_en_src 0 {vdd}
rfire_en fire_en_src fire_en_pin 1k
idetector 0 det_pin dc 10n ac 1
cdetector det_pin 0 200f

* operating point only: the packets' mean pull and 10 Gohm across Cfb, OUT near 0.80 V
rdc out vg 10g
ipackets vg 0 10.025n

* clamp noise injection for the transimpedance run
iclamp vg det_pin dc 0 ac 0

.control
set num_threads=1
noise v(res_pin) idetector dec 40 100 10g 1
setplot noise1
set filetype=binary
write noise.raw
noise v(xdut.vcopy) idetector dec 40 100 10g 1
setplot noise3
write copy_noise.raw
alter idetector acmag = 0
alter iclamp acmag = 1
ac dec 40 100 10g
write clamp_ac.raw v(res_pin) v(det_pin) v(vg)
op
let out_op_v = v(out)
echo "out_op_v = $&out_op_v"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc

.end
