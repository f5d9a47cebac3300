* hushwire liberty: DC truth table and leakage of {cell} (all input states, one model load)
{lib_line}
.temp {temp}
.include "{netlist}"
.param vdd={vdd}
vdd vdd 0 {{vdd}}
{in_sources}
xdut {nodes} {cell}
.control
set noaskquit
* state vectors live in the 'const' plot (a plain let after an analysis would land in
* that analysis' plot and be lost), so declare them here and assign with let const.<name>
let vsup = 0
let k = 0
let vo = 0
let il = 0
{declare}
let const.vsup = {vdd}
{state_vectors}
let const.k = 0
while k < {nstates}
{alters}
  op
  let const.vo = v(out)
  let const.il = i(vdd)
  echo "STATE $&k $&vo $&il"
  let const.k = k + 1
end
.endc
.end
