* stepic packet subtractor on a real virtual ground: charge per cycle, fire flag, fire enable and the vg copy
.param refp=1.0

* integrator around vg, as in the channel, with the comparator choosing the packets
.include $ROOT/benches/blocks/integrator.spice

* packet and vg copy behind an ammeter, so that the charge that they take from vg is counted.
* the solver integrates it on a capacitor of its own: meas integ of the current's samples was
* off by up to 0.1 fC at these steps
vvg vg vg_packet 0
fcharge 0 charge vvg 1
ccharge charge 0 1p
rcharge charge 0 1g
xphases clk dec fire_en fire ph1 ph1b ph2 ph2b ph1l ph1lb ph2l vdd 0 stepic_phases
xvgcopy vg_packet vcopy vcopy ph2 ph2b rst ibuf vdd 0 stepic_vgcopy
xdut vg_packet vcopy vrefp vrefn ph1 ph1b ph2 ph2b ph1l ph1lb ph2l vdd 0 stepic_packet
cfire fire 0 10f

* the channel's estimated wiring between the cells
.include $ROOT/spice/stepic_channel.spice
xwires det vg out dec clk fire_en fire rst ph1 ph1b ph2 ph2b ph1l ph1lb ph2l vcopy res ibuf ibias
+ vclamp vcm vth vrefp vrefn 0 stepic_wires

* references
vrp rp 0 {refp}
rrp rp vrefp 100
vrn rn 0 0
rrn rn vrefn 100

* clock edge k at 10 ns + 40 ns k. reset and fire enable low through cycle 0. cycles 23 to 25:
* fire enable low, the threshold above OUT so that DEC is high, and no detector current, so that
* OUT holds. edge 28 + 5 ns: the surge, after which every cycle fires
vrst rst_in 0 pwl(0 {vdd} 48n {vdd} 48.2n 0)
rrst rst_in rst 1k
ven en_in 0 pwl(0 0 48n 0 48.2n {vdd} 910n {vdd} 910.2n 0 1030n 0 1030.2n {vdd})
ren en_in fire_en 1k
vth_src vth_in 0 pwl(0 0.8 910n 0.8 910.2n 1.3 1030n 1.3 1030.2n 0.8)
rth vth_in vth 100

* detector: 0.85 uA fires 56 to 80 % of the cycles over the MIM's range, so that twenty cycles
* hold packets after fired and after quiet cycles at every corner, and keeps OUT between 0.56
* and 1.05 V; the surge is the channel's, 100 uA for 100 ns unable to lift DET above vdet
.param irest=0.85u
idetector 0 det pwl(0 0 50n 0 50.2n {irest} 930n {irest} 930.2n 0 1050n 0 1050.2n {irest})
vsurge_gate surge_gate 0 pwl(0 0 1135n 0 1136n 1 1235n 1 1236n 0)
bsurge 0 det i = 100u * v(surge_gate) * max(0, min(1, ({vdet} - v(det)) / 0.1))

.save v(charge) v(fire) v(vcopy) v(vg) v(xvgcopy.vgf) v(out) v(ph1) v(vdd)

* integration as in the channel's transients, with a finer step limit for the packet's edges
.include $ROOT/benches/channel_integration.spice
.param step_limit=0.25n
.csparam step_limit={step_limit}

.control
set num_threads=1
tran 0.1n 1492n 0 $&step_limit
let half = v(vdd)[0] / 2
let cycles = 37

* sections by cycle: 1 rest, 2 fire enable low, 3 after the surge; 0 not read
let section = unitvec(cycles) * 0
let k = 3
while k < 23
  let section[k] = 1
  let k = k + 1
end
let section[23] = 2
let section[24] = 2
let section[25] = 2
let k = 31
while k < cycles
  let section[k] = 3
  let k = k + 1
end

* charge, fire flag and copy error of every cycle
let q = unitvec(cycles) * 0
let f = unitvec(cycles) * 0
let held_error = unitvec(cycles) * 0
let live_error = unitvec(cycles) * 0
let vg_end = unitvec(cycles) * 0
let k = 1
while k < cycles
  let t1 = 10.1e-9 + 40e-9 * k
  let t2 = t1 + 40e-9
  let ts = t1 + 20e-9
  meas tran charge_start find v(charge) at=$&t1
  meas tran charge_end find v(charge) at=$&t2
  meas tran vfire find v(fire) at=$&ts
  let q[k] = (charge_end - charge_start) * 1e3
  let f[k] = vfire gt half
  let k = k + 1
end

* copy error where phase 1 ends after a fired cycle, read as ph1 starts to fall so that the
* switch's own gate kick is not counted; against the held vg and against vg itself
let k = 2
while k < cycles
  if section[k] > 0
    if f[k - 1] = 1
      let before = 10.1e-9 + 40e-9 * k - 1e-9
      let edge_start = 0.9 * v(vdd)[0]
      meas tran phase1_end when v(ph1)=$&edge_start fall=1 td=$&before
      meas tran copy_at_end find v(vcopy) at=$&phase1_end
      meas tran held_at_end find v(xvgcopy.vgf) at=$&phase1_end
      meas tran vg_at_end find v(vg) at=$&phase1_end
      let held_error[k] = abs(copy_at_end - held_at_end)
      let live_error[k] = abs(copy_at_end - vg_at_end)
      let vg_end[k] = vg_at_end
    end
  end
  let k = k + 1
end

* OUT over the rest and fire enable sections, inside the integrator window: its low end is where
* each ramp ends, just ahead of a clock edge. OUT falls on until the packet joins VG and then
* dips with VG before the amplifier answers, some tens of mV lower, and that is printed apart
let window_start = 10.1e-9 + 40e-9 * 3
let window_end = 10.1e-9 + 40e-9 * 28
meas tran out_min_v min v(out) from=$&window_start to=$&window_end
meas tran out_high_v max v(out) from=$&window_start to=$&window_end
let out_low_v = 10
let k = 4
while k < 29
  let ahead = 10.1e-9 + 40e-9 * k - 0.5e-9
  meas tran out_ahead find v(out) at=$&ahead
  if out_ahead lt out_low_v
    let out_low_v = out_ahead
  end
  let k = k + 1
end
let out_window_exits = (out_low_v lt 0.56) + (out_high_v gt 1.05)
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "out_min_v = $&out_min_v"
echo "out_window_exits = $&out_window_exits"

* per-cycle charge of the rest section
let k = 3
while k < 23
  let qk = q[k]
  let fk = f[k]
  echo "q_c$&k = $&qk fire $&fk"
  let k = k + 1
end

* fire flag against the charge moved, and fire enable
let mismatch = 0
let enlow_fires = 0
let qenlow = 0
let qnofire = 0
let k = 1
while k < cycles
  let qk = q[k]
  let moved = abs(qk) gt 25
  if section[k] > 0
    if moved ne f[k]
      let mismatch = mismatch + 1
    end
  end
  if section[k] = 2
    if abs(qk) gt qenlow
      let qenlow = abs(qk)
    end
    if f[k] = 1
      let enlow_fires = enlow_fires + 1
    end
  end
  if section[k] = 1
    if f[k] = 0
      if abs(qk) gt qnofire
        let qnofire = abs(qk)
      end
    end
  end
  let k = k + 1
end

* packets after a fired and after a quiet cycle, at rest (1), and after the surge (3)
let fired_sum = unitvec(4) * 0
let fired_count = unitvec(4) * 0
let quiet_sum = unitvec(4) * 0
let quiet_count = unitvec(4) * 0
let copy_error = unitvec(4) * 0
let copy_live = unitvec(4) * 0
let vg_level = unitvec(4) * 0
let qmax = -1e9
let qmin = 1e9
let k = 2
while k < cycles
  let s = section[k]
  if (s = 1) | (s = 3)
    if f[k] = 1
      if f[k - 1] = 1
        let fired_sum[s] = fired_sum[s] + q[k]
        let fired_count[s] = fired_count[s] + 1
      else
        let quiet_sum[s] = quiet_sum[s] + q[k]
        let quiet_count[s] = quiet_count[s] + 1
      end
      if s = 1
        if q[k] gt qmax
          let qmax = q[k]
        end
        if q[k] lt qmin
          let qmin = q[k]
        end
      end
    end
    if held_error[k] gt copy_error[s]
      let copy_error[s] = held_error[k]
    end
    if live_error[k] gt copy_live[s]
      let copy_live[s] = live_error[k]
    end
    if vg_end[k] gt vg_level[s]
      let vg_level[s] = vg_end[k]
    end
  end
  let k = k + 1
end

* every mean needs its packets, and every cycle after the surge must fire: otherwise no figure
* is printed, so that the rows and the model fail. OUT leaving its window fails a row of its own
let short = 0
if fired_count[1] < 2
  let short = short + 1
end
if quiet_count[1] < 2
  let short = short + 1
end
if quiet_count[3] > 0
  let short = short + 1
end
let fired_after_fired_rest = fired_count[1]
let fired_after_quiet_rest = quiet_count[1]
let fired_after_surge = fired_count[3]
echo "fired_after_fired_rest = $&fired_after_fired_rest"
echo "fired_after_quiet_rest = $&fired_after_quiet_rest"
echo "fired_after_surge = $&fired_after_surge"
echo "fire_mismatch = $&mismatch"
echo "fire_en_low_fires = $&enlow_fires"
echo "q_fire_en_low_max_fc = $&qenlow"
echo "q_nofire_max_fc = $&qnofire"

if short = 0
  let q_after_fired_fc = fired_sum[1] / fired_count[1]
  let q_after_quiet_fc = quiet_sum[1] / quiet_count[1]
  let q_fire_fc = (fired_sum[1] + quiet_sum[1]) / (fired_count[1] + quiet_count[1])
  let q_fire_spread_fc = qmax - qmin
  let q_fire_vg_high_fc = fired_sum[3] / fired_count[3]
  let q_history_fc = abs(q_after_fired_fc - q_after_quiet_fc)
  let vcopy_error_mv = 1e3 * copy_error[1]
  if copy_error[3] gt copy_error[1]
    let vcopy_error_mv = 1e3 * copy_error[3]
  end
  let vcopy_error_rest_mv = 1e3 * copy_error[1]
  let vcopy_error_vg_high_mv = 1e3 * copy_error[3]
  let vcopy_vg_rest_mv = 1e3 * copy_live[1]
  let vg_high_v = vg_level[3]
  echo "q_fire_fc = $&q_fire_fc"
  echo "q_fire_spread_fc = $&q_fire_spread_fc"
  echo "q_after_fired_fc = $&q_after_fired_fc"
  echo "q_after_quiet_fc = $&q_after_quiet_fc"
  echo "q_history_fc = $&q_history_fc"
  echo "q_fire_vg_high_fc = $&q_fire_vg_high_fc"
  echo "vcopy_error_mv = $&vcopy_error_mv"
  echo "vcopy_error_rest_mv = $&vcopy_error_rest_mv"
  echo "vcopy_error_vg_high_mv = $&vcopy_error_vg_high_mv"
  echo "vcopy_vg_rest_mv = $&vcopy_vg_rest_mv"
  echo "vg_high_v = $&vg_high_v"
else
  echo "error: a cycle after the surge was quiet, or too few packets came after a fired or a quiet cycle"
end
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
