alter vg dc = {vg}
dc vd {vd_lo} {vd_hi} {vd_step}
wrdata iv_{k}.txt v(n) v(p)
