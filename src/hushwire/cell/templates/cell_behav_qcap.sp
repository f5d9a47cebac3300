* output-node charge Q(Vg, Vo) of the output stage (stagefit.py charge table; replaces the
* constant Cm/Cd): v(qn) = Q in fC (bilinear: hat functions in Vg x pwl in Vo, linear
* extension of each Vo row beyond 0..VDD); the 1 F capacitor carries d v(qn)/dt, mirrored
* x 1e-15 out of the output node: I(y -> 0) = dQ/dt
.func qhat(x) = max(0, 1 - abs(x))
Bq qn 0 V = {qexpr}
Vqs qn qx 0
Cq qx 0 1
Fq y 0 Vqs 1e-15
