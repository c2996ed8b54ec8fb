* stepic controller in the channel: its reset, then its first frame at 1 uA
.include spice/stepic_channel.spice
.include benches/channel_pins.spice

xdut det_pin vclamp_pin vcm_pin vth_pin vrefp_pin vrefn_pin ibias_pin ibuf_pin clk_pin rst_pin
+ fire_en_pin fire_pin res_pin vdd_pin 0 stepic_channel

* clock edges at 10.1 ns + k x 40 ns
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
rclk clk_src clk_pin 50

* frame controller in Icarus between bridges. The bridges and the cosimulation add about 0.36 ns,
* near the kit's dfrtp_1 clock-to-output delay (0.28 to 0.31 ns at tt, 0.6 at ss, 0.2 at ff),
* where XSPICE's defaults would add 3 ns
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/stepic_frame.vvp"]
+ delay=0.3n
vlogic logic_vdd 0 {vdd}
* rst_n rises before the falling edge of cycle 1, so int_reset falls at edge 8.5, fire_en rises
* at 9.5 and the first frame starts at edge 10. It holds the start-up packets and ends at edge
* 110 (4410.1 ns), and its count is read in the cycle after
vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
ato_logic [clk_pin rst_n fire_pin] [clk_d rst_n_d fire_d] to_logic
acontroller [clk_d rst_n_d fire_d]
+ [count6_d count5_d count4_d count3_d count2_d count1_d count0_d frame_d sample_d int_reset_d fire_en_d]
+ controller
afrom_logic [count6_d count5_d count4_d count3_d count2_d count1_d count0_d frame_d sample_d
+ int_reset_d fire_en_d] [count6 count5 count4 count3 count2 count1 count0 frame residue_sample
+ int_reset fire_en] from_logic

* non-inverting kit buffers into RST and FIRE_EN
xbuffer_rst int_reset 0 0 logic_vdd logic_vdd rst_pin sky130_fd_sc_hd__buf_2
xbuffer_fire_en fire_en 0 0 logic_vdd logic_vdd fire_en_pin sky130_fd_sc_hd__buf_2
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* detector at full scale, so that the count reaches the high bits
idetector 0 det_src 1u
vdetector det_src det_pin 0
cdetector det_pin 0 200f

* integration shared by the channel transients, with a 0.5 ns step limit
.include benches/channel_integration.spice
.param step_limit=0.5n
.csparam step_limit={step_limit}

.control
set num_threads=1
save v(clk_pin) v(fire_pin) v(res_pin) v(xdut.xcore.dec) i(vdetector) v(fire_en_pin) v(frame)
+ v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 1n 4.45u 0 $&step_limit
let time_points = length(time)
let cycle_points = time_points * 40n / time[time_points - 1]
echo "time_points = $&time_points"
echo "cycle_points = $&cycle_points"
set filetype=binary
write controller.raw v(clk_pin) v(fire_pin) v(res_pin) v(xdut.xcore.dec) i(vdetector)
+ v(fire_en_pin) v(frame) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc

.end
