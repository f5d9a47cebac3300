* hushwire liberty: {cell} clear arc {async_pin}->{out}, every ({async_pin} slew, load) point in ONE session
* {async_pin} released at 100 ps, {data}=1, one clock edge at 1 ns sets Q=1; at tq = 1.2 ns + the
* load-dependent settle time {async_pin} falls
* with the index slew and Q falls (clear).
{lib_line}
.temp {temp}
.include "{netlist}"
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vrb rb 0 pulse(0 {{vdd}} 100p 50p 50p 1n 100n)
vd d 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 1n 50p 50p 1n 100n)
xdut {nodes} {cell}
cl out 0 1f
.control
set noaskquit
* state vectors live in the 'const' plot (a plain let after an analysis would land in
* that analysis' plot and be lost), so declare them here and assign with let const.<name>
let vsup = 0
let vth = 0
let vlo = 0
let vhi = 0
let tq = 0
let i = 0
let j = 0
let ld = 0
let tr = 0
let tset = 0
let pwr = 0
let tstop = 0
let tend = 0
let tmax = 0
let tl = 0
let tqe = 0
let tsim = 0
compose slews values {slews}
compose loads values {loads}
let const.vsup = {vdd}
let const.vth = {vdd}*{thr}/100
let const.vlo = {vdd}*{slew_lo}/100
let const.vhi = {vdd}*{slew_hi}/100
let const.i = 0
while i < {nslews}
 let const.j = 0
 while j < {nloads}
  let const.ld = loads[j]
  let const.tr = slews[i]/(({slew_hi}-{slew_lo})/100)
  let const.tset = {tset0} + {tset_k}*ld + 3*tr
  let const.tq = 1.2e-9 + tset
  let const.pwr = tq - 150e-12
  let const.tstop = tq + tr + tset
  let const.tend = tstop - 1e-12
* max time step: fixed, NOT scaled with the ramps (a ramp-scaled cap of up to 277 ps
* moved Q's 50 % crossing by ~280 ps at 1.6 ns slews; see reports/liberty_flop.md)
  let const.tmax = {tmax}
  alter cl = $&ld
  alter @vrb[pulse] = [ 0 $&vsup 100e-12 50e-12 $&tr $&pwr 1 ]
  echo "POINT $&i $&j"
* the transient ends 10.37 ps past tstop, off the 10 ps step grid: a stop time that is a whole
* number of max steps (tstop = 13.375 ns, then 13.385 ns, at 15 ps / 75 fF after a 33 fF point)
* aborted with 'timestep too small' (timestep 1.25e-23) at the very end, from float rounding
  let const.tsim = tstop + 10.37e-12
  tran 1p $&tsim 0 $&tmax
  meas tran d_f trig v(rb) val=$&vth fall=1 targ v(out) val=$&vth td=$&tq cross=1
  meas tran s_f trig v(out) val=$&vlo td=$&tq cross=1 targ v(out) val=$&vhi td=$&tq cross=1
  meas tran v0 find v(out) at=$&tq
  meas tran v_f find v(out) at=$&tend
  let const.tqe = tq + tr + 100e-12
  meas tran q_f integ i(vrb) from=$&tq to=$&tqe
  meas tran q_r integ i(vrb) from=50e-12 to=300e-12
* last simulated time, checked by the caller against the stop time
  let const.tl = time[length(time)-1]
  echo "TEND $&i $&j $&tl $&tsim"
  echo "RES $&i $&j $&d_f $&s_f $&v0 $&v_f $&q_f $&q_r"
  let const.j = j + 1
 end
 let const.i = i + 1
end
.endc
.end
