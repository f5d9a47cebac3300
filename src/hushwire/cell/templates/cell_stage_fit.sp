* hushwire stage fit: {cell} arc {inpin}->{outpin}, corner {corner}, {temp} C
* (1) DC current of the output stage's pull-down network alone (gate gn, output on) and of its
*     pull-up network alone (gate gp, output op) on a Vg x Vo grid; stacks and side inputs
*     (at their sensitising values: shi/slo) included
*     (and, for the table-current diagnostic only, the same on a grid beyond the rails)
* (2) AC small-signal caps of the whole output stage alone (gate sg, output so) on a finer
*     Vg x Vo grid: Cdg = Im I(Vo)/w (gate driven), Cdd = -Im I(Vo)/w (output driven); their
*     integral is the output node's charge table Q(Vg, Vo); likewise the gate node's
*     dQg/dVg = -Im I(Vsg)/w (gate driven), dQg/dVo = -Im I(Vsg)/w (output driven): Qg(Vg, Vo)
* (3) transistor-level cell at the fitting load(s): waveforms of the output stage's gate net and
*     of the output (the switching trajectory that weights the fit)
{lib_line}
.include "{cell_spice}"
.temp {temp}
.param vdd={vdd} tr=100p thalf=2n t0={t0} cl=10f
.option reltol=1e-4
Vdd vpwr 0 {{vdd}}
Vhi shi 0 {{vdd}}
Vlo slo 0 0

* ---- full cell, switching pin driven by a ramp, side pins static ----
Vin a 0 pwl(0 0 {{t0}} 0 {{t0+tr}} {{vdd}} {{t0+thalf}} {{vdd}} {{t0+thalf+tr}} 0)
X1 {cell_pins} {cellname}
Cl y 0 {{cl}}

* ---- pull-down network alone ----
Vgn gn 0 0
Von on 0 0
{n_lines}
* ---- pull-up network alone ----
Vgp gp 0 0
Vop op 0 0
{p_lines}
* ---- whole output stage alone (caps) ----
Vsg sg 0 dc 0 ac 0
Vso so 0 dc 0 ac 0
{stage_lines}

.control
set noaskquit
set wr_singlescale
dc von 0 {vend} {step} vgn 0 {vend} {step}
wrdata stage_n.txt i(von)
dc vop 0 {vend} {step} vgp 0 {vend} {step}
wrdata stage_p.txt i(vop)
* the same two networks on a grid reaching beyond the rails (output {ext_o:g} V, gate {ext_g:g} V
* each side): the light-load over/undershoot region, for the table-current diagnostic only
dc von {o_lo} {o_hi} {step} vgn {g_lo} {g_hi} {step}
wrdata stage_n_ext.txt i(von)
dc vop {o_lo} {o_hi} {step} vgp {g_lo} {g_hi} {step}
wrdata stage_p_ext.txt i(vop)
foreach vgv {q_grid}
foreach vov {q_grid}
alter vsg dc = $vgv
alter vso dc = $vov
op
alter @vsg[acmag] = 1
alter @vso[acmag] = 0
ac lin 1 {freq:g} {freq:g}
let cm = imag(i(vso))/(2*pi*{freq:g})
echo "QM $vgv $vov $&cm"
let ggc = -imag(i(vsg))/(2*pi*{freq:g})
echo "QGG $vgv $vov $&ggc"
alter @vsg[acmag] = 0
alter @vso[acmag] = 1
ac lin 1 {freq:g} {freq:g}
let ct = -imag(i(vso))/(2*pi*{freq:g})
echo "QT $vgv $vov $&ct"
let goc = -imag(i(vsg))/(2*pi*{freq:g})
echo "QGO $vgv $vov $&goc"
end
end
{cases}
.endc
.end
