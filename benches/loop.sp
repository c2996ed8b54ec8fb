* stepic integrator loop gain by Tian's method, broken at OUT, packet in phase 1, three OUT levels
.include spice/stepic_channel.spice
.include benches/channel_pins.spice

xdut det_pin vclamp_pin vcm_pin vth_pin vrefp_pin vrefn_pin ibias_pin ibuf_pin clk_pin rst_pin
+ fire_en_pin fire_pin res_pin vdd_pin 0 vg outa out stepic_core

vclk clk_src 0 0
rclk clk_src clk_pin 50
vrst rst_src 0 0
rrst rst_src rst_pin 1k
vfire_en fire_en_src 0 {vdd}
rfire_en fire_en_src fire_en_pin 1k
cdetector det_pin 0 200f

* operating point only: 100 Mohm across Cfb and a current drawn from VG set OUT at each level of
* the integrator window, and hold it against the tens of pA that VG leaks at 85 C; the pole near
* 8 kHz is far below the loop's crossover
rdc out vg 100meg
ioffset vg 0 2.5n

* loop break
vtian out outa dc 0 ac 0
itian 0 outa dc 0 ac 0

.control
set num_threads=1

* OUT at the ends and the middle of the window (mV); the worst margin is the figure
set worst = 1000
set drawn = 2.5n
foreach level 560 800 1110
  let target = $level / 1000
  alter vtian acmag = 0
  alter itian acmag = 0

  * two operating points walk the drawn current onto the level
  op
  let next = $drawn + (target - v(out)) / 100meg
  set drawn = "$&next"
  alter ioffset dc = $drawn
  op
  let next = $drawn + (target - v(out)) / 100meg
  set drawn = "$&next"
  alter ioffset dc = $drawn
  op
  let out_v = v(out)
  set level_out = "$&out_v"
  echo "out_out{$level}_v = $level_out"

  alter vtian acmag = 1
  ac dec 40 1k 10g
  set voltage_run = $curplot
  alter vtian acmag = 0
  alter itian acmag = 1
  ac dec 40 1k 10g
  let i1 = -{$voltage_run}.i(vtian)
  let vx1 = {$voltage_run}.v(outa)
  let vy1 = {$voltage_run}.v(out)
  let v2 = v(outa)
  let i2 = -i(vtian)
  let s = (i2 - 1) / v2
  let yd = (i1 - s * vy1) / (vy1 - vx1)
  let k = yd + s
  let yl = i1 / vy1
  let loop = -k / (yd + yl)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let offset = 360 * floor(loop_phase[0] / 360 + 0.5)
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase_at_ugf find loop_phase at = ugf
  let margin = 180 + phase_at_ugf - offset
  let ugf_mhz = ugf / 1e6
  let dc_db = loop_db[0]
  echo "phase_margin_out{$level}_deg = $&margin"
  echo "ugf_out{$level}_mhz = $&ugf_mhz"
  if margin < $worst
    set worst = "$&margin"
    set worst_ugf = "$&ugf_mhz"
    set worst_gain = "$&dc_db"
    set worst_out = $level_out
    set filetype=binary
    write loop.raw loop_db loop_phase
  end
end
echo "phase_margin_deg = $worst"
echo "ugf_mhz = $worst_ugf"
echo "loop_gain_db = $worst_gain"
echo "out_op_v = $worst_out"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc

.end
