* hushwire: check a ladder subcircuit against its per-length R and C (closed form R*len, C*len)
.include {ladder}
* DC: line {k} driven with 1 V, far ends of all lines tied to ground -> I = 1 / (R len)
Vdc in_r{k} 0 dc 1
{dc_sources}
Xr {dc_ports} 0 {name}
* AC: line {k} driven with AC 1, other near ends at AC 0, far ends open -> I_j = j w C_jk len
{ac_sources}
Xc {ac_ports} 0 {name}
.control
op
let ir = -i(Vdc)
print ir
ac lin 1 {freq} {freq}
{ac_prints}
.endc
.end
