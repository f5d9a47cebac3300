* hushwire probe: one transistor at one bias (used to time one bare model load)
{lib_line}
.param vdd={vdd}
.temp {temp}
Xm d g 0 0 {device} w={w} l={l}
Vd d 0 {{vdd}}
Vg g 0 {{vdd}}
.control
op
let id = -i(Vd)
print id
.endc
.end
