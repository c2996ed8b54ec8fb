* stepic comparator: kickback at the OUT pin on both clock edges

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vclk clk_source 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rclk clk_source clk 50
vth vth_source 0 0.8
rth vth_source vth 100

* five cycles at each level, the last one measured; levels move 10 ns after a rising edge
vout out_source 0 pwl(0 0.56 190n 0.56 191n 0.80 390n 0.80 391n 1.05)
rout out_source out 10k
cout out 0 320f

xdut out vth clk dec vdd 0 stepic_comparator
cdec dec 0 5f

.tran 10p 580n
.save v(out)

.control
set num_threads=1
run
let worst = 0
foreach start 140 340 540
  let rise = $start * 1e-9
  let fall = rise + 20n
  let before_rise = rise - 0.5n
  let before_fall = fall - 0.5n
  let before_next = rise + 39.5n
  meas tran rest_rise find v(out) at=$&before_rise
  meas tran rise_max max v(out) from=$&rise to=$&fall
  meas tran rise_min min v(out) from=$&rise to=$&fall
  meas tran rest_fall find v(out) at=$&before_fall
  meas tran fall_max max v(out) from=$&fall to=$&before_next
  meas tran fall_min min v(out) from=$&fall to=$&before_next
  let kick_rise = 1000 * max(rise_max - rest_rise, rest_rise - rise_min)
  let kick_fall = 1000 * max(fall_max - rest_fall, rest_fall - fall_min)
  echo "level $&rest_rise V"
  echo "kick_rise_mv = $&kick_rise"
  echo "kick_fall_mv = $&kick_fall"
  let worst = max(worst, max(kick_rise, kick_fall))
end
echo "kickback_mv = $&worst"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
