* stepic bench: supplies, references and output loads at the channel pins

* VREFP is set once so that the packet is 50 fC at tt
.param vrefp = 1.0

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_pin 1
vclamp vclamp_src 0 1.85
rclamp vclamp_src vclamp_pin 1k
vcm vcm_src 0 0.55
rcm vcm_src vcm_pin 100
vth vth_src 0 0.80
rth vth_src vth_pin 100
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp_pin 100
vrefn vrefn_src 0 0
rrefn vrefn_src vrefn_pin 100
ibias 0 ibias_pin 10u
rbias 0 ibias_pin 10meg
ibuf 0 ibuf_pin 10u
rbuf 0 ibuf_pin 10meg

cfire fire_pin 0 10f
cres res_pin 0 1p
