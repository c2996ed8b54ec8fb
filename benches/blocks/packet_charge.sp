* stepic packet subtractor: charge per cycle, fire flag and fire enable
.param refp=1.0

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
vrp rp 0 {refp}
rrp rp vrefp 100
vrn rn 0 0
rrn rn vrefn 100
vclk ck 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rclk ck clk 50
cfire fire 0 10f

* decision for cycle k settles 1 ns after clock edge k (edges at 20 ns + k x 40 ns)
* cycles 0 to 15: F F | F N F F N N F N | F F F F with fire_en low | F N
vdec dc0 0 pwl(0 {vdd} 141n {vdd} 141.2n 0 181n 0 181.2n {vdd} 261n {vdd} 261.2n 0
+ 341n 0 341.2n {vdd} 381n {vdd} 381.2n 0 421n 0 421.2n {vdd} 621n {vdd} 621.2n 0)
rdec dc0 dec 1k
ven en0 0 pwl(0 {vdd} 400n {vdd} 400.2n 0 560n 0 560.2n {vdd})
ren en0 fire_en 1k

* vg while packets fire after a surge: the clamp's source with vdet on its drain and the
* packets' 1.1 uA drawn from it; the copy must follow vg up to there (1.0 V at most)
xclamp clamp_drain clamp_source clamp_gate 0 stepic_clamp
vclamp_drain clamp_drain 0 {vdet}
vclamp_gate clamp_bias 0 1.85
rclamp_gate clamp_bias clamp_gate 1k
iclamp_load clamp_source 0 1.1u
cclamp_load clamp_source 0 200f

.save i(vvg) v(fire) v(vcopy) v(vg) v(ph1) v(vdd) v(rp) v(clamp_source)

* sparse solver, transient only
.options klu

.control
set num_threads=1
compose fired values 1 1 1 0 1 1 0 0 1 0 0 0 0 0 1 0
compose enabled values 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 1
let q = unitvec(16) * 0
let f = unitvec(16) * 0
let qlow = unitvec(16) * 0
let qvg1 = unitvec(16) * 0
let swing = unitvec(2) * 0
let vcopy_range = unitvec(3) * 0
let copy_error = unitvec(2) * 0

* pass 0 nominal, pass 1 with vg at its level after a surge, pass 2 with vrefp 0.2 v lower
* injection is the intercept of charge against reference swing, because with
* vrefp = vrefn the bottom plate floats and its own offset would count
op
let surge_level = v(clamp_source) + 0.05
if surge_level gt 1.0
  let surge_level = 1.0
end
setplot const
let vg_high = op1.surge_level
echo "vg_high_v = $&vg_high"

let pass = 0
while pass < 3
  if pass = 1
    alter vvg dc = $&vg_high
  end
  if pass = 2
    let vlow = swing[1]
    alter vvg dc = 0.55
    alter vrp dc = $&vlow
  end
  tran 20p 660n
  let half = v(vdd)[0] / 2
  if pass = 0
    meas tran vrefp_nominal find v(rp) at=1n
    let swing[0] = vrefp_nominal
    let swing[1] = vrefp_nominal - 0.2
    meas tran vcopy_quiet find v(vcopy) at=100n
    meas tran vcopy_max max v(vcopy) from=100n to=400n
    meas tran vcopy_min min v(vcopy) from=100n to=400n
    let vcopy_range[0] = vcopy_min
    let vcopy_range[1] = vcopy_max
    let vcopy_range[2] = vcopy_quiet
  end
  let k = 2
  while k < 16
    let t1 = 20.1e-9 + 40e-9 * k
    let t2 = t1 + 40e-9
    let ts = t1 + 20e-9
    meas tran qcycle integ i(vvg) from=$&t1 to=$&t2
    meas tran vfire find v(fire) at=$&ts

    * copy error where phase 1 ends after a fired cycle, read as ph1 starts to fall,
    * so that the switch's own gate kick is not counted as an error of the copy
    if pass < 2
      if fired[k - 1] = 1
        let before = t1 - 1e-9
        let edge_start = 0.9 * v(vdd)[0]
        meas tran phase1_end when v(ph1)=$&edge_start fall=1 td=$&before
        meas tran copy_at_end find v(vcopy) at=$&phase1_end
        meas tran vg_at_end find v(vg) at=$&phase1_end
        let error = abs(copy_at_end - vg_at_end)
        if error gt copy_error[pass]
          let copy_error[pass] = error
        end
      end
    end
    if pass = 0
      let q[k] = -qcycle * 1e15
      let f[k] = vfire gt half
    end
    if pass = 1
      let qvg1[k] = -qcycle * 1e15
    end
    if pass = 2
      let qlow[k] = -qcycle * 1e15
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* per-cycle charge of the pattern
let k = 2
while k < 10
  let n = k - 1
  let qk = q[k]
  echo "q_c$&n = $&qk"
  let k = k + 1
end

* summaries
let fire_count = 0
let qsum = 0
let qmax = -1e9
let qmin = 1e9
let qnofire = 0
let qenlow = 0
let mismatch = 0
let enlow_fires = 0
let wrong = 0
let qinj_sum = 0
let qvg1_sum = 0
let k = 2
while k < 16
  let qk = q[k]
  let moved = abs(qk) gt 25
  if moved ne f[k]
    let mismatch = mismatch + 1
  end
  if f[k] ne fired[k]
    let wrong = wrong + 1
  end
  if enabled[k] = 0
    if abs(qk) gt qenlow
      let qenlow = abs(qk)
    end
    if f[k] = 1
      let enlow_fires = enlow_fires + 1
    end
  end
  if f[k] = 1
    let fire_count = fire_count + 1
    let qsum = qsum + qk
    if qk gt qmax
      let qmax = qk
    end
    if qk lt qmin
      let qmin = qk
    end
    let qi = qk - (qk - qlow[k]) * swing[0] / (swing[0] - swing[1])
    let qinj_sum = qinj_sum + qi
    let qvg1_sum = qvg1_sum + qvg1[k]
  else
    if enabled[k] = 1
      if abs(qk) gt qnofire
        let qnofire = abs(qk)
      end
    end
  end
  let k = k + 1
end
* packets after a fired cycle against packets after a quiet one, at both vg levels
let history = unitvec(2) * 0
let pass = 0
while pass < 2
  let after_fired = 0
  let after_quiet = 0
  let count_fired = 0
  let count_quiet = 0
  let k = 3
  while k < 16
    if fired[k] = 1
      if pass = 0
        let qk = q[k]
      else
        let qk = qvg1[k]
      end
      if fired[k - 1] = 1
        let after_fired = after_fired + qk
        let count_fired = count_fired + 1
      else
        let after_quiet = after_quiet + qk
        let count_quiet = count_quiet + 1
      end
    end
    let k = k + 1
  end
  let history[pass] = abs(after_fired / count_fired - after_quiet / count_quiet)
  let pass = pass + 1
end
let q_history_fc = vecmax(history)

* the same two means at vg rest with their signs, from the first fired cycle on, for the
* channel model
let after_fired = 0
let after_quiet = 0
let count_fired = 0
let count_quiet = 0
let k = 2
while k < 16
  if fired[k] = 1
    if fired[k - 1] = 1
      let after_fired = after_fired + q[k]
      let count_fired = count_fired + 1
    else
      let after_quiet = after_quiet + q[k]
      let count_quiet = count_quiet + 1
    end
  end
  let k = k + 1
end
let q_after_fired_fc = after_fired / count_fired
let q_after_quiet_fc = after_quiet / count_quiet
let vcopy_error_mv = 1e3 * vecmax(copy_error)
let vcopy_error_vg_high_mv = 1e3 * copy_error[1]

let q_fire_fc = qsum / fire_count
let q_fire_spread_fc = qmax - qmin
let q_inj_fc = qinj_sum / fire_count
let q_fire_vg_high_fc = qvg1_sum / fire_count
let vcopy_offset_mv = 1e3 * (vcopy_range[2] - 0.55)
let vcopy_kick_mv = 1e3 * (vcopy_range[1] - vcopy_range[0])
echo "fire_count = $&fire_count"
echo "q_fire_fc = $&q_fire_fc"
echo "q_fire_spread_fc = $&q_fire_spread_fc"
echo "q_nofire_max_fc = $&qnofire"
echo "fire_mismatch = $&mismatch"
echo "fire_pattern_errors = $&wrong"
echo "q_fire_en_low_max_fc = $&qenlow"
echo "fire_en_low_fires = $&enlow_fires"
echo "q_inj_fc = $&q_inj_fc"
echo "q_fire_vg_high_fc = $&q_fire_vg_high_fc"
echo "vcopy_offset_mv = $&vcopy_offset_mv"
echo "vcopy_kick_mv = $&vcopy_kick_mv"
echo "vcopy_error_mv = $&vcopy_error_mv"
echo "vcopy_error_vg_high_mv = $&vcopy_error_vg_high_mv"
echo "q_history_fc = $&q_history_fc"
echo "q_after_fired_fc = $&q_after_fired_fc"
echo "q_after_quiet_fc = $&q_after_quiet_fc"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
