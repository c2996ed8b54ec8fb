* stepic packet subtractor: clock delay, switch order, non-overlap and supply current
xphases clk dec fire_en fire ph1 ph1b ph2 ph2b ph1l ph1lb ph2l vdd 0 stepic_phases
xvgcopy vg vcopy vcopy ph2 ph2b 0 ibuf vdd 0 stepic_vgcopy
xdut vg vcopy vrefp vrefn ph1 ph1b ph2 ph2b ph1l ph1lb ph2l vdd 0 stepic_packet

* the residue follower's IBUF diode biases the vg copy
xbias bias_out bias_res ibuf vdd 0 stepic_buffer
vbias_out bias_out 0 0.8
ibuf 0 ibuf 10u
rbuf 0 ibuf 10meg
cbias_res bias_res 0 1p

vsup sup 0 {vdd}
rsup sup vdd 1
vvg vg 0 0.55
vrp rp 0 1.0
rrp rp vrefp 100
vrn rn 0 0
rrn rn vrefn 100
vclk ck 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rclk ck clk 50
cfire fire 0 10f
ren sup fire_en 1k

* decision settles 1.5 ns after each clock edge, the latest the comparator allows
* cycles 0 to 9: F N N N F F F F N F
vdec dc0 0 pwl(0 {vdd} 61.3n {vdd} 61.5n 0 181.3n 0 181.5n {vdd} 341.3n {vdd} 341.5n 0
+ 381.3n 0 381.5n {vdd})
rdec dc0 dec 1k

.save v(clk) v(fire) v(vdd) i(vsup) v(xphases.clkd) v(ph1) v(ph2) v(ph2b)
+ v(ph1l) v(ph1lb) v(ph2l)

.control
set num_threads=1
tran 10p 420n
let half = v(vdd)[0] / 2

* fire flag per cycle against the pattern
compose fired values 1 0 0 0 1 1 1 1 0 1
let errors = 0
let k = 1
while k < 10
  let ts = 40.1e-9 + 40e-9 * k
  meas tran vfire find v(fire) at=$&ts
  if (vfire gt half) ne fired[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "fire_errors = $&errors"

* clock delay and fire flag, cycle 4 (no fire before it)
meas tran clkd_delay trig v(clk) val=$&half rise=5 targ v(xphases.clkd) val=$&half rise=5
meas tran clkd_fall_delay trig v(clk) val=$&half fall=5 targ v(xphases.clkd) val=$&half fall=5
meas tran fire_delay trig v(clk) val=$&half rise=5 targ v(fire) val=$&half rise=1 td=180n
let clkd_delay_ns = clkd_delay * 1e9
let clkd_fall_delay_ns = clkd_fall_delay * 1e9
let fire_delay_ns = fire_delay * 1e9
* decision taken at its 1.5 ns limit at every corner
let clkd_after_decision_ns = clkd_delay_ns - 1.5
echo "clkd_delay_ns = $&clkd_delay_ns"
echo "clkd_fall_delay_ns = $&clkd_fall_delay_ns"
echo "clkd_after_decision_ns = $&clkd_after_decision_ns"
echo "fire_delay_ns = $&fire_delay_ns"

* switch thresholds are the terminal voltage plus or minus 0.25 v, lower than any
* switch threshold here, so each switch counts as on early and as off late
let on12 = unitvec(2) * 0
let on21 = unitvec(2) * 0
let ph2_after_fire = unitvec(2) * 0
let bottom_after_top = unitvec(2) * 0
let vg_open_lead = unitvec(2) * 0
let top_before_bottom = unitvec(2) * 0
let n = 0
while n < 2
  let t0 = 180e-9 + 40e-9 * n
  let t1 = t0 + 20e-9
  meas tran t1_off when v(ph1)=0.8 fall=1 td=$&t0
  meas tran t2n_on when v(ph2)=0.8 rise=1 td=$&t0
  meas tran t2p_on when v(ph2b)=0.3 fall=1 td=$&t0
  meas tran b1n_off when v(ph1l)=1.25 fall=1 td=$&t0
  meas tran b1p_off when v(ph1lb)=0.75 rise=1 td=$&t0
  meas tran b2_on when v(ph2l)=0.25 rise=1 td=$&t0
  meas tran t2n_off when v(ph2)=0.8 fall=1 td=$&t1
  meas tran t2p_off when v(ph2b)=0.3 rise=1 td=$&t1
  meas tran t1_on when v(ph1)=0.8 rise=1 td=$&t1
  meas tran b2_off when v(ph2l)=0.25 fall=1 td=$&t1
  meas tran b1n_on when v(ph1l)=0.25 rise=1 td=$&t1
  meas tran b1p_on when v(ph1lb)=0.75 fall=1 td=$&t1
  meas tran fire_rise when v(fire)=$&half rise=1 td=$&t0
  let t2_on = t2n_on
  if t2p_on lt t2_on
    let t2_on = t2p_on
  end
  let b1_off = b1n_off
  if b1p_off gt b1_off
    let b1_off = b1p_off
  end
  let t2_off = t2n_off
  if t2p_off gt t2_off
    let t2_off = t2p_off
  end
  let b1_on = b1n_on
  if b1p_on lt b1_on
    let b1_on = b1p_on
  end
  let top12 = t2_on - t1_off
  let bottom12 = b2_on - b1_off
  let top21 = t1_on - t2_off
  let bottom21 = b1_on - b2_off
  let on12[n] = top12
  if bottom12 lt top12
    let on12[n] = bottom12
  end
  let on21[n] = top21
  if bottom21 lt top21
    let on21[n] = bottom21
  end
  let bottom_after_top[n] = b2_on - t2_on
  let vg_open_lead[n] = b2_off - t2_off
  let top_before_bottom[n] = b1_on - t1_on
  let n = n + 1
end
meas tran fire_rise when v(fire)=$&half rise=1 td=180n
meas tran ph2_rise when v(ph2)=$&half rise=1 td=180n
let ph2_after_fire_ns = (ph2_rise - fire_rise) * 1e9
let nonoverlap_12_ns = 1e9 * vecmin(on12)
let nonoverlap_21_ns = 1e9 * vecmin(on21)
let bottom_after_top_ns = 1e9 * vecmin(bottom_after_top)
let vg_open_lead_ns = 1e9 * vecmin(vg_open_lead)
let top_before_bottom_ns = 1e9 * vecmin(top_before_bottom)
echo "ph2_after_fire_ns = $&ph2_after_fire_ns"
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "bottom_after_top_ns = $&bottom_after_top_ns"
echo "vg_open_lead_ns = $&vg_open_lead_ns"
echo "top_before_bottom_ns = $&top_before_bottom_ns"

* supply current, three cycles without and three with packets
meas tran idd_nofire avg i(vsup) from=60.1n to=180.1n
meas tran idd_fire avg i(vsup) from=220.1n to=340.1n
let idd_nofire_ua = -1e6 * idd_nofire
let idd_fire_ua = -1e6 * idd_fire
echo "idd_nofire_ua = $&idd_nofire_ua"
echo "idd_fire_ua = $&idd_fire_ua"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
