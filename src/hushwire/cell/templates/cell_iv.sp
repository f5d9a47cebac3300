* hushwire check: the B-source nth-power functions of cell_behav.sp swept at DC
{funcs}
Vg g 0 0
Vd d 0 0
Bn n 0 I = idn(v(g), v(d))
Rn n 0 1
Bp p 0 I = idp(v(g), v(d))
Rp p 0 1
.control
set noaskquit
set wr_singlescale
{sweeps}
.endc
.end
