* stepic comparator: trip point from slow ramps of OUT across VTH

.csparam vhalf={vdd/2}
.csparam step=0.5m

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vclk clk_source 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rclk clk_source clk 50
vth vth_source 0 0.8
rth vth_source vth 100

* 0.5 mV a cycle, up from 0.76 to 0.84 V and back down
vout out_source 0 pwl(0 0.76 60n 0.76 6460n 0.84 6500n 0.84 12900n 0.76)
rout out_source out 10k
cout out 0 320f

xdut out vth clk dec vdd 0 stepic_comparator
cdec dec 0 5f

.tran 50p 12900n
.save v(dec) v(out)

.control
set num_threads=1
run

* the trip lies between the edge that flipped DEC and the one before it
meas tran flip_up when v(dec)=vhalf fall=1 from=60n to=6460n
meas tran flip_down when v(dec)=vhalf rise=1 from=6500n to=12900n
let edge_up = 20n + 40n * floor((flip_up - 20n) / 40n) - 0.5n
let edge_down = 20n + 40n * floor((flip_down - 20n) / 40n) - 0.5n
meas tran out_up find v(out) at=$&edge_up
meas tran out_down find v(out) at=$&edge_down
let trip_up = out_up - step / 2
let trip_down = out_down + step / 2
let offset = 1000 * ((trip_up + trip_down) / 2 - 0.8)
let hysteresis = 1000 * (trip_up - trip_down)
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
