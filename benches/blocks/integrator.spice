* stepic integrator for the block decks: the channel's cells around VG and OUT, the detector's
* capacitance, and the pins that bias them; each deck adds VTH, RST and the detector current

xclamp det vg vclamp 0 stepic_clamp
xota vg vcm out ibias vdd 0 stepic_ota
xfeedback vg out rst 0 stepic_feedback
xcomparator out vth clk dec vdd 0 stepic_comparator
xbuffer out res ibuf vdd 0 stepic_buffer
cres res 0 1p
cdetector det 0 200f

* pins
vsup sup 0 {vdd}
rsup sup vdd 1
vcm_src vcm_in 0 0.55
rcm vcm_in vcm 100
vclamp_src clamp_in 0 1.85
rclamp clamp_in vclamp 1k
ibias 0 ibias 10u
rbias 0 ibias 10meg
ibuf 0 ibuf 10u
rbuf 0 ibuf 10meg
vclk ck 0 pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
rclk ck clk 50
