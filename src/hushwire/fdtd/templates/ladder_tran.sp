* hushwire fdtd reference: {title}
* Coupled n-line ladder (or CPL) driven by nth-power CMOS output stages written as B-sources.
* The driver law is Sakurai-Newton (active-shielding paper eqs (8)-(13)), exactly the one in
* hushwire.device.nthpower.NthPower.ids: source/drain swap for vds < 0, off below Vt,
* linear (2 - x) x below Vdsat, saturated with (1 + lam vds) above.
.func nth_vg(vgs, vds) {{vds < 0 ? vgs - vds : vgs}}
.func nth_ov(vgs, vds, vt) {{max(nth_vg(vgs, vds) - vt, 0)}}
.func nth_isat(vgs, vds, b, wl, nn, vt) {{b * wl * pwr(nth_ov(vgs, vds, vt), nn)}}
.func nth_x(vgs, vds, k, m, vt) {{abs(vds) / (k * pwr(max(nth_ov(vgs, vds, vt), 1e-9), m))}}
.func nth_shape(x) {{x < 1 ? (2 - x) * x : 1}}
.func nth_mag(vgs, vds, b, wl, nn, k, m, vt, lam) {{nth_isat(vgs, vds, b, wl, nn, vt) * (1 + lam * abs(vds)) * nth_shape(nth_x(vgs, vds, k, m, vt))}}
.func nth_i(vgs, vds, b, wl, nn, k, m, vt, lam) {{vds < 0 ? -nth_mag(vgs, vds, b, wl, nn, k, m, vt, lam) : nth_mag(vgs, vds, b, wl, nn, k, m, vt, lam)}}

* output stage: nMOS out->0, pMOS sup->out, Cm gate-drain (Miller), Cd drain-ground
.subckt nthdrv out g sup bn=1 wln=1 nn=1 kn=1 mn=1 vtn=0.4 lamn=0 bp=1 wlp=1 np=1 kp=1 mp=1 vtp=0.4 lamp=0 cm=1e-18 cd=1e-18
Bn out 0 I = nth_i(V(g), V(out), bn, wln, nn, kn, mn, vtn, lamn)
Bp sup out I = nth_i(V(sup) - V(g), V(sup) - V(out), bp, wlp, np, kp, mp, vtp, lamp)
Cm g out {{cm}}
Cd out 0 {{cd}}
.ends

.options reltol={reltol} abstol=1e-12 vntol=1e-7 {options}
{netlist}

.control
set noaskquit
tran {tstep} {tstop} 0 {tmax} uic
wrdata {outfile} {vectors}
.endc
.end
