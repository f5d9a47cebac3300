* nth-power eqs (8)-(13) as ngspice functions (used by cell_behav.sp and cell_iv.sp)
* regions as 0/1 comparisons (ngspice refuses .func calls inside a ?: branch); vsat gets +1e-12 V and Vgs-Vt +1 uV
* so the off state (vsat = 0) never divides by zero and pwr() keeps a finite slope at Vgs = Vt
* nMOS: B={bn} n={nn} K={kn} m={mn} Vt={vtn} lam={lamn} W/L={wln}
.func vovn(vg) = max(vg - {vtn}, 0) + 1e-6
.func vsn(vg) = {kn}*pwr(vovn(vg), {mn}) + 1e-12
.func isn(vg) = {bn}*{wln}*pwr(vovn(vg), {nn})
.func idn0(vg, vd) = isn(vg)*(1+{lamn}*vd)*((vd < vsn(vg))*(2 - vd/vsn(vg))*vd/vsn(vg) + (vd >= vsn(vg)))
.func idn(vg, vd) = (vd >= 0)*idn0(vg, vd) - (vd < 0)*idn0(vg - vd, -vd)
* pMOS (magnitudes): B={bp} n={np} K={kp} m={mp} Vt={vtp} lam={lamp} W/L={wlp}
.func vovp(vg) = max(vg - {vtp}, 0) + 1e-6
.func vsp(vg) = {kp}*pwr(vovp(vg), {mp}) + 1e-12
.func isp(vg) = {bp}*{wlp}*pwr(vovp(vg), {np})
.func idp0(vg, vd) = isp(vg)*(1+{lamp}*vd)*((vd < vsp(vg))*(2 - vd/vsp(vg))*vd/vsp(vg) + (vd >= vsp(vg)))
.func idp(vg, vd) = (vd >= 0)*idp0(vg, vd) - (vd < 0)*idp0(vg - vd, -vd)

