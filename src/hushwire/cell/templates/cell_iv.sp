* hushwire check: the B-source nth-power functions of cell_behav.sp swept at DC
* (currents into 1 Mohm so node voltages are ~1 V, far above ngspice's vntol)
{funcs}
Vg g 0 0
Vd d 0 0
Bn n 0 I = idn(v(g), v(d))
Rn n 0 1meg
Bp p 0 I = idp(v(g), v(d))
Rp p 0 1meg
.control
set noaskquit
{sweeps}
.endc
.end
