* stepic ota: open-loop dc gain and saturation across the output window

* supply, reference and bias
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcms vcms 0 0.55
rcm vcms vcm 100
ib 0 ibias 10u
rib ibias 0 10meg

* open loop: vg is held at dc through 10 gohm and at ac ground by 1 f,
* and out sits at vg plus the vofs shift
xdut vg vcmac out ibias vdd 0 stepic_ota
vac vcmac vcm dc 0 ac 1
vofs out ofs dc 0.25
rdc ofs vg 10g
cac vg 0 1
cout out 0 200f

.control
set num_threads=1
save out
let gain_min_db = 1000
let sat_margin = 1
foreach shift -0.051 -0.025 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.601
  alter vofs dc = $shift
  ac lin 1 1 1
  let gain = db(v(out))
  if gain < gain_min_db
    let gain_min_db = gain
  end
  echo "shift $shift gain $&gain"
  let margin = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
  let margin = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
end
let sat_margin_mv = sat_margin*1e3
echo "gain_min_db = $&gain_min_db"
echo "sat_margin_mv = $&sat_margin_mv"
rusage accept
shell python3 $ROOT/stepic/cputime.py
.endc
.end
