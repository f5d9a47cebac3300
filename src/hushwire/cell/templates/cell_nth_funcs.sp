* nth-power eqs (8)-(13) as ngspice functions (used by cell_behav.sp and cell_iv.sp); names
* carry a suffix, here "{s}" (empty for the output stage, "_pre" for the cascade's pre-driver)
* regions as 0/1 comparisons (ngspice refuses .func calls inside a ?: branch); vsat gets +1e-12 V and Vgs-Vt +1 uV
* so the off state (vsat = 0) never divides by zero and pwr() keeps a finite slope at Vgs = Vt
* nMOS: B={bn} n={nn} K={kn} m={mn} Vt={vtn} lam={lamn} W/L={wln}
.func vovn{s}(vg) = max(vg - {vtn}, 0) + 1e-6
.func vsn{s}(vg) = {kn}*pwr(vovn{s}(vg), {mn}) + 1e-12
.func isn{s}(vg) = {bn}*{wln}*pwr(vovn{s}(vg), {nn})
.func idn0{s}(vg, vd) = isn{s}(vg)*(1+{lamn}*vd)*((vd < vsn{s}(vg))*(2 - vd/vsn{s}(vg))*vd/vsn{s}(vg) + (vd >= vsn{s}(vg)))
.func idn{s}(vg, vd) = (vd >= 0)*idn0{s}(vg, vd) - (vd < 0)*idn0{s}(vg - vd, -vd)
* pMOS (magnitudes): B={bp} n={np} K={kp} m={mp} Vt={vtp} lam={lamp} W/L={wlp}
.func vovp{s}(vg) = max(vg - {vtp}, 0) + 1e-6
.func vsp{s}(vg) = {kp}*pwr(vovp{s}(vg), {mp}) + 1e-12
.func isp{s}(vg) = {bp}*{wlp}*pwr(vovp{s}(vg), {np})
.func idp0{s}(vg, vd) = isp{s}(vg)*(1+{lamp}*vd)*((vd < vsp{s}(vg))*(2 - vd/vsp{s}(vg))*vd/vsp{s}(vg) + (vd >= vsp{s}(vg)))
.func idp{s}(vg, vd) = (vd >= 0)*idp0{s}(vg, vd) - (vd < 0)*idp0{s}(vg - vd, -vd)

