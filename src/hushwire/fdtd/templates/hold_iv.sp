* hushwire fdtd proof 2: linear-region drain current of a kit device at Vgs = {vgs} V
* (the region where a quiet victim's holding transistor works), temperatures looped
{lib_line}
Vd d 0 0
Vg g 0 {vgs}
X1 d g 0 0 {device} w={w} l={l}
.control
set noaskquit
foreach t {temps}
  option temp=$t
  dc Vd {vstart} {vstop} {vstep}
  let id = -i(Vd)
  wrdata {outfile}_t$t id
end
.endc
.end
