* hushwire liberty: {cell} min_pulse_width of {pin} ({which}), bisection on the pulse width w
* (50%-to-50%), all in ONE session. Ramps: {slew} ns ({slew_lo:g}-{slew_hi:g} %), load {load}.
* mode 1: {clock} high pulse; mode 2: {clock} low pulse (rising edge after it captures D=1);
* mode 3: {async_pin} low pulse after Q was set to 1.
* PASS criterion: Q crosses 50% before t_edge + {degrade}*dref and ends beyond 90% (mode 1, 2: Q
* rises; mode 3: Q falls, ends below 10%), t_edge = the capturing/clearing edge's 50% crossing,
* dref = that delay at w = wr. Result = smallest passing w after {nbis} halvings of [tr, wr].
{lib_line}
.temp {temp}
.include "{netlist}"
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vrb rb 0 pulse(0 {{vdd}} 100p 50p 50p 1 2)
vd d 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 1n 10p 10p 1n 100n)
xdut {nodes} {cell}
cl out 0 {load}
.control
set noaskquit
* state vectors live in the 'const' plot (a plain let after an analysis would land in
* that analysis' plot and be lost), so declare them here and assign with let const.<name>
let vsup = 0
let vth = 0
let v10 = 0
let v90 = 0
let tr = 0
let mode = 0
let wr = 0
let t1 = 0
let tstop = 0
let tend = 0
let tmax = 0
let lo = 0
let hi = 0
let it = 0
let w = 0
let pw = 0
let te = 0
let dref = 0
let tchk = 0
let ok = 0
let const.vsup = {vdd}
let const.vth = {vdd}*{thr}/100
let const.v10 = {vdd}*0.1
let const.v90 = {vdd}*0.9
let const.tr = {slew}e-9/(({slew_hi}-{slew_lo})/100)
let const.mode = {mode}
let const.wr = 2e-9 + 2*tr
let const.t1 = 1e-9
let const.tstop = t1 + 2*wr + tr + {tset0}
let const.tend = tstop - 1e-12
* max time step: fixed, NOT scaled with the ramps (a ramp-scaled cap of up to 277 ps
* moved Q's 50 % crossing by ~280 ps at 1.6 ns slews; see reports/liberty_flop.md)
let const.tmax = {tmax}
let const.lo = tr
let const.hi = wr
let const.it = 0
while it lt {nbis} + 2
 if it = 0
  let const.w = wr
 else
  if it = 1
   let const.w = tr
  else
   let const.w = (lo + hi)/2
  end
 end
 let const.pw = w - tr
 if mode = 1
  alter @vclk[pulse] = [ 0 $&vsup $&t1 $&tr $&tr $&pw 1 ]
  let const.te = t1 + tr/2
 end
 if mode = 2
  alter @vclk[pulse] = [ $&vsup 0 $&t1 $&tr $&tr $&pw 1 ]
  let const.te = t1 + tr/2 + w
 end
 if mode = 3
  alter @vclk[pulse] = [ 0 $&vsup 500e-12 50e-12 50e-12 1 2 ]
  alter @vrb[pulse] = [ $&vsup 0 $&t1 $&tr $&tr $&pw 1 ]
  let const.te = t1 + tr/2
 end
 tran 1p $&tstop 0 $&tmax
 meas tran qend find v(out) at=$&tend
 if it = 0
  if mode = 3
   meas tran tq when v(out)=$&vth fall=1 td=$&t1
  else
   meas tran tq when v(out)=$&vth rise=1 td=$&t1
  end
  let const.dref = tq - te
 end
 let const.tchk = te + {degrade}*dref
 meas tran qchk find v(out) at=$&tchk
 if mode = 3
  let const.ok = (qchk lt vth) * (qend lt v10)
 else
  let const.ok = (qchk gt vth) * (qend gt v90)
 end
 echo "TRY $&it $&w $&ok"
 if it = 0
  if ok lt 0.5
   echo "BADREF 0 0"
  end
 end
 if it = 1
  if ok gt 0.5
   echo "BADLO 0 0"
  end
 end
 if it gt 1
  if ok gt 0.5
   let const.hi = w
  else
   let const.lo = w
  end
 end
 let const.it = it + 1
end
echo "CONS 0 0 $&hi $&lo $&dref"
.endc
.end
