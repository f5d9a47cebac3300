* hushwire liberty: {cell} {kind} ({constrained} {cdir}, related {clock} rising), bisection per point,
* every (constrained slew, related slew) point in ONE session.
* x = signed time from the {clock} 50% crossing of edge 2 to the {constrained} 50% crossing
*     (setup/recovery: {constrained} edge at tc2 - x; hold/removal: at tc2 + x). Large x passes.
* PASS criterion (written down):
*   expect=+1: Q crosses 50% rising before tc2 + {degrade}*dref and Q >= 90% vdd at the end
*   expect=-1: Q crosses 50% falling before tc2 + {degrade}*dref and Q <= 10% vdd at the end
*   expect= 0: Q stays below 10% vdd from tc1 to the end (clock edge 2 does not capture)
*   dref = Q delay from tc2 at x = +xr (far from the constraint); xr = 1 ns + 1.5*(both ramps).
*   The result is the smallest passing x after {nbis} halvings of [-xr, +xr].
{lib_line}
.temp {temp}
.include "{netlist}"
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vrb rb 0 pulse(0 {{vdd}} 100p 50p 50p 1 2)
vd d 0 pulse(0 {{vdd}} 1 50p 50p 1 2)
* clock = two single pulses in series (edge 1 with its falling edge; edge 2 stays high), not one
* periodic pulse: a corner of the periodic source's second period made ngspice abort with
* 'timestep too small' (ff/150C, 1.6 ns ramps, 10 ps max step)
vclk clk clkm pulse(0 {{vdd}} 1n 10p 10p 1n 1)
vclk2 clkm 0 pulse(0 {{vdd}} 3n 10p 10p 1 2)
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
let rr = 0
let dmode = 0
let rmode = 0
let sgn = 0
let expect = 0
let dv1 = 0
let dv2 = 0
let i = 0
let j = 0
let trd = 0
let trc = 0
let xr = 0
let per = 0
let pwc = 0
let tc1 = 0
let tc2 = 0
let tcs = 0
let tc2s = 0
let tw = 0
let tstop = 0
let tend = 0
let tmax = 0
let lo = 0
let hi = 0
let dref = 0
let it = 0
let x = 0
let te = 0
let tdd = 0
let pwd = 0
let tdr = 0
let tq = 0
let tchk = 0
let ok = 0
compose cslews values {cslews}
compose rslews values {rslews}
let const.vsup = {vdd}
let const.vth = {vdd}*{thr}/100
let const.v10 = {vdd}*0.1
let const.v90 = {vdd}*0.9
let const.rr = ({slew_hi}-{slew_lo})/100
let const.dmode = {dmode}
let const.rmode = {rmode}
let const.sgn = {sgn}
let const.expect = {expect}
let const.dv1 = {dv1}*vsup
let const.dv2 = {dv2}*vsup
let const.i = 0
while i < {ncs}
 let const.j = 0
 while j < {nrs}
  let const.trd = cslews[i]/rr
  let const.trc = rslews[j]/rr
  let const.xr = 1e-9 + 1.5*(trd + trc)
  let const.per = 2*xr + 2*trd + 2e-9
  let const.pwc = per/2 - trc
  let const.tc1 = 0.5e-9 + trc/2
  let const.tc2 = tc1 + per
  let const.tcs = tc1 - trc/2
  let const.tw = tc1 + per/2
  let const.tstop = tc2 + xr + {tset0} + trd + trc
  let const.tend = tstop - 1e-12
* max time step: fixed, NOT scaled with the ramps (a ramp-scaled cap of up to 277 ps
* moved Q's 50 % crossing by ~280 ps at 1.6 ns slews; see reports/liberty_flop.md)
  let const.tmax = {tmax}
  alter @vclk[pulse] = [ 0 $&vsup $&tcs $&trc $&trc $&pwc 1 ]
  let const.tc2s = tc2 - trc/2
  alter @vclk2[pulse] = [ 0 $&vsup $&tc2s $&trc $&trc 1 2 ]
  let const.lo = -xr
  let const.hi = xr
  let const.dref = 0
  let const.it = 0
  while it lt {nbis} + 2
   if it = 0
    let const.x = xr
   else
    if it = 1
     let const.x = -xr
    else
     let const.x = (lo + hi)/2
    end
   end
   let const.te = tc2 + sgn*x
   if dmode = 1
    let const.tdd = te - trd/2
    alter @vd[pulse] = [ $&dv1 $&dv2 $&tdd $&trd $&trd 1 2 ]
   end
   if dmode = 2
    let const.tdd = tw - trd/2
    let const.pwd = te - trd/2 - tdd - trd
    alter @vd[pulse] = [ $&dv1 $&dv2 $&tdd $&trd $&trd $&pwd 2 ]
   end
   if dmode = 0
    alter @vd[pulse] = [ $&dv1 $&dv2 1 50e-12 50e-12 1 2 ]
   end
   if rmode = 1
    let const.tdr = te - trd/2
    alter @vrb[pulse] = [ 0 $&vsup $&tdr $&trd $&trd 1 2 ]
   end
   tran 1p $&tstop 0 $&tmax
   meas tran qend find v(out) at=$&tend
   meas tran qmax max v(out) from=$&tw to=$&tend
   if it = 0
    if expect = 1
     meas tran tq when v(out)=$&vth rise=1 td=$&tw
    end
    if expect = -1
     meas tran tq when v(out)=$&vth fall=1 td=$&tw
    end
    if expect = 0
     let const.tq = tc2
    end
    let const.dref = tq - tc2
    let const.tchk = tc2 + {degrade}*dref
   end
   meas tran qchk find v(out) at=$&tchk
   let const.ok = 0
   if expect = 1
    let const.ok = (qchk gt vth) * (qend gt v90)
   end
   if expect = -1
    let const.ok = (qchk lt vth) * (qend lt v10)
   end
   if expect = 0
    let const.ok = qmax lt v10
   end
   echo "TRY $&i $&j $&it $&x $&ok"
   if it = 0
    if ok lt 0.5
     echo "BADREF $&i $&j"
    end
   end
   if it = 1
    if ok gt 0.5
     echo "BADLO $&i $&j"
    end
   end
   if it gt 1
    if ok gt 0.5
     let const.hi = x
    else
     let const.lo = x
    end
   end
   let const.it = it + 1
  end
  echo "CONS $&i $&j $&hi $&lo $&dref"
  let const.j = j + 1
 end
 let const.i = i + 1
end
.endc
.end
