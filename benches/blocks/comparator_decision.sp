* stepic comparator: decision delay, DEC level, supply current and node excursions

.csparam vhalf={vdd/2}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vclk clk_source 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rclk clk_source clk 50
vth vth_source 0 0.8
rth vth_source vth 100

* OUT moves 5 ns after a rising edge and has 35 ns (11 time constants) to settle
vout out_source 0 pwl(0 0.801 185n 0.801 185.2n 0.799 305n 0.799 305.2n 0.801
+ 345n 0.801 345.2n 0.50 385n 0.50 385.2n 1.15)
rout out_source out 10k
cout out 0 320f

xdut out vth clk dec vdd 0 stepic_comparator
cdec dec 0 5f

* a second comparator on its own supply, clock and threshold, with OUT falling at 5 mV/ns
* (1 uA on 200 fF): the lag of its input filter, for the channel model
vsupply_lag vdd_lag_source 0 {vdd}
rsupply_lag vdd_lag_source vdd_lag 1
vclk_lag clk_lag_source 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rclk_lag clk_lag_source clk_lag 50
vth_lag vth_lag_source 0 0.8
rth_lag vth_lag_source vth_lag 100
vramp ramp 0 pwl(0 1.3 100n 1.3 300n 0.3)
xlag ramp vth_lag clk_lag dec_lag vdd_lag 0 stepic_comparator
cdec_lag dec_lag 0 5f

.tran 10p 440n
.save v(dec) v(clk) i(vsupply) v(ramp) v(xlag.out_g) v(vdd)
.save v(xdut.out_g) v(xdut.vth_g) v(xdut.tail) v(xdut.drain_n) v(xdut.drain_p) v(xdut.outn_l)
+ v(xdut.outp_l) v(xdut.set_dec) v(xdut.clr_dec) v(xdut.decb)

.control
set num_threads=1
run

* rising clk edges at 220, 340, 380 and 420 ns
meas tran clk_set when v(clk)=vhalf rise=6
meas tran clk_clear when v(clk)=vhalf rise=9
meas tran clk_low when v(clk)=vhalf rise=10
meas tran clk_high when v(clk)=vhalf rise=11
meas tran dec_set when v(dec)=vhalf rise=1 from=218n to=240n
meas tran dec_clear when v(dec)=vhalf fall=1 from=338n to=360n
meas tran dec_low when v(dec)=vhalf rise=1 from=378n to=400n
meas tran dec_high when v(dec)=vhalf fall=1 from=418n to=440n

let delay_set = 1e9 * (dec_set - clk_set)
let delay_clear = 1e9 * (dec_clear - clk_clear)
let decision = max(delay_set, delay_clear)
let decision_large = max(1e9 * (dec_low - clk_low), 1e9 * (dec_high - clk_high))
echo "delay_set_ns = $&delay_set"
echo "delay_clear_ns = $&delay_clear"
echo "decision_ns = $&decision"
echo "decision_large_ns = $&decision_large"

* DEC checked 3 ns after each edge and again just before the next one
meas tran dec_a find v(dec) at=180n
meas tran dec_b find v(dec) at=223n
meas tran dec_c find v(dec) at=339n
meas tran dec_d find v(dec) at=343n
meas tran dec_e find v(dec) at=379n
meas tran dec_f find v(dec) at=383n
meas tran dec_g find v(dec) at=419n
meas tran dec_h find v(dec) at=423n
let high = vhalf
let errors = (dec_a gt high) + (dec_b lt high) + (dec_c lt high) + (dec_d gt high)
let errors = errors + (dec_e gt high) + (dec_f lt high) + (dec_g lt high) + (dec_h gt high)
echo "dec_errors = $&errors"

* eight whole cycles, all with a decision
meas tran supply avg i(vsupply) from=100n to=420n
let supply_ua = -1e6 * supply
echo "supply_ua = $&supply_ua"

* lag just ahead of two rising edges on the ramp
let lag = v(xlag.out_g) - v(ramp)
meas tran lag_a find lag at=219.9n
meas tran lag_b find lag at=259.9n
let lag_mv = 1e3 * (lag_a + lag_b) / 2
let lag_ns = lag_mv / 5
echo "lag_mv = $&lag_mv"
echo "lag_ns = $&lag_ns"

* every net of the comparator against its own supply pin, over the whole run
let above = 0
let below = 0
let missing = 0
set above_node = none
set below_node = none
foreach node xdut.out_g xdut.vth_g xdut.tail xdut.drain_n xdut.drain_p xdut.outn_l xdut.outp_l xdut.set_dec xdut.clr_dec xdut.decb dec
  let points = 0
  let points = length(v($node))
  if points = 0
    echo "node $node not found"
    let missing = missing + 1
  else
    let high = maximum(v($node) - v(vdd))
    let low = -minimum(v($node))
    if high > above
      let above = high
      set above_node = $node
    end
    if low > below
      let below = low
      set below_node = $node
    end
  end
end

* a lost node fails the deck rather than reading as inside the rails
if missing = 0
  let node_above_mv = 1000 * above
  let node_below_mv = 1000 * below
  echo "highest node: $above_node"
  echo "lowest node: $below_node"
  echo "node_above_vdd_mv = $&node_above_mv"
  echo "node_below_vss_mv = $&node_below_mv"
else
  echo "error: $&missing comparator nodes not found"
end
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
