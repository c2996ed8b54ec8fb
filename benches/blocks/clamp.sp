* stepic clamp: triode resistance and surge voltage
xdut det vg vclamp 0 stepic_clamp
vclamp vclamp 0 1.85
vg vg 0 0.55
vdet det 0 0.56
.control
op
print v(det) i(vdet)
let r = 0.01 / (-i(vdet))
echo "r_triode = $&r"
.endc
.end
