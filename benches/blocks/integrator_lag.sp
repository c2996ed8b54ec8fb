* stepic integrator: how far RES lags a step of detector current, for the channel model

* integrator, comparator and follower as in the channel, with no packets, and the clock running
* so that the comparator loads OUT as in the channel
.include $ROOT/benches/blocks/integrator.spice

.include $ROOT/spice/stepic_channel.spice
xwires det vg out dec clk 0 0 rst 0 0 0 0 0 0 0 0 res ibuf ibias vclamp vcm vth 0 0 0 stepic_wires

vth_src vth_in 0 0.8
rth vth_in vth 100
vrst rst_in 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
rrst rst_in rst 1k

* a reversed current lifts OUT from VG into the window, then 250 nA starts at 200 ns
.param istep=250n
idetector 0 det pwl(0 0 50n 0 50.2n -500n 150n -500n 150.2n 0 200n 0 200.2n {istep})

.save v(res) v(out)
.include $ROOT/benches/channel_integration.spice

.control
set num_threads=1
tran 0.1n 400n 0 0.25n

* straight lines through RES and OUT well after the step, sampled at the clock's low phase
* away from its edges, against their levels just ahead of it
let samples = unitvec(6) * 0
let res_samples = unitvec(6) * 0
let out_samples = unitvec(6) * 0
let k = 0
while k < 6
  let at = 235e-9 + 40e-9 * (k - k % 2) / 2 + 10e-9 * (k % 2)
  meas tran res_at find v(res) at=$&at
  meas tran out_at find v(out) at=$&at
  let samples[k] = at
  let res_samples[k] = res_at
  let out_samples[k] = out_at
  let k = k + 1
end
meas tran res_start find v(res) at=199n
meas tran out_start find v(out) at=199n

* least-squares lines, then the time at which each meets its starting level
let tm = mean(samples)
let rm = mean(res_samples)
let om = mean(out_samples)
let res_slope = mean((samples - tm) * (res_samples - rm)) / mean((samples - tm) ^ 2)
let out_slope = mean((samples - tm) * (out_samples - om)) / mean((samples - tm) ^ 2)
let res_lag_ns = 1e9 * (tm + (res_start - rm) / res_slope) - 200
let out_lag_ns = 1e9 * (tm + (out_start - om) / out_slope) - 200
let out_slope_mv_ns = out_slope * 1e-6
echo "out_slope_mv_ns = $&out_slope_mv_ns"
echo "out_lag_ns = $&out_lag_ns"
echo "res_lag_ns = $&res_lag_ns"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
