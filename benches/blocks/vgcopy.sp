* stepic vg copy: dc error over the vg range and loop margin with the packet in phase 1
* the hold switch on, so the copy tracks vg
xdut vg vsense vcopy vdd 0 0 ibuf vdd 0 stepic_vgcopy
xplate vg vcopy vrefp 0 vdd 0 0 vdd vdd 0 0 vdd 0 stepic_packet

* the residue follower's IBUF diode biases the copy
xbias bias_out bias_res ibuf vdd 0 stepic_buffer
vbias_out bias_out 0 0.8
ibuf 0 ibuf 10u
rbuf 0 ibuf 10meg
cbias_res bias_res 0 1p

vsup sup 0 {vdd}
rsup sup vdd 1
vvg vg_src 0 0.55
rvg vg_src vg 100
vrp rp 0 1.0
rrp rp vrefp 100

* loop break between the output and the sensing gate
vtian vsense vcopy dc 0 ac 0
itian 0 vcopy dc 0 ac 0

* the channel's wiring on vg and vcopy; the other lines are not in this bench
.include $ROOT/spice/stepic_channel.spice
xwires 0 vg 0 0 0 0 0 0 0 0 0 0 0 0 0 vcopy 0 0 0 0 0 0 0 0 0 stepic_wires

.control
set num_threads=1

* loop gain at the rest level by tian's method
alter vtian acmag = 1
ac dec 40 1k 10g
alter vtian acmag = 0
alter itian acmag = 1
ac dec 40 1k 10g
let i1 = -ac1.i(vtian)
let vx1 = ac1.v(vcopy)
let vy1 = ac1.v(vsense)
let v2 = ac2.v(vcopy)
let i2 = -ac2.i(vtian)
let s = (i2 - 1) / v2
let yd = (i1 - s * vy1) / (vy1 - vx1)
let kk = yd + s
let yl = i1 / vy1
let loop = -kk / (yd + yl)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let offset = 360 * floor(loop_phase[0] / 360 + 0.5)
meas ac ugf when loop_db = 0 fall = 1
meas ac phase_at_ugf find loop_phase at = ugf
let margin = 180 + phase_at_ugf - offset
let ugf_mhz = ugf / 1e6
let dc_db = loop_db[0]
echo "phase_margin_deg = $&margin"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_db"

* copy error over the vg range
setplot const
let levels = vector(4)
compose levels values 0.45 0.55 0.8 1.0
let worst = 0
let k = 0
while k < 4
  let level = levels[k]
  alter vvg dc = $&level
  op
  let error = 1e3 * (v(vcopy) - v(vg))
  let name = k
  echo "vcopy_error_$&k = $&error"
  if abs(error) gt abs(worst)
    let worst = error
  end
  let k = k + 1
end
echo "vcopy_dc_error_mv = $&worst"
op
let idd = -i(vsup) * 1e6
echo "supply_ua = $&idd"

rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
