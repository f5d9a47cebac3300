* hushwire coupled-bus reference: the whole bus at transistor level (kit cells), the SPEF's RC
* network with its coupling capacitors kept as capacitors, aggressors quiet (q), switching in
* phase (i) and out of phase (o). Victim input rises at t1 and falls at t2.
* SPEF {spef}; corner {corner}, {temp} C, vdd {vdd} V; thresholds from {liberty}
{lib_line}
.include "{cells}"
.temp {temp}
.param vdd={vdd}
.param thi_in_r={th_in_r} thi_in_f={th_in_f} tho_r={th_out_r} tho_f={th_out_f}
.param tr={ramp} t1={t1} t2={t2}

.subckt hwbus {ports}
{circuit}
.ends

Vpwr vpwr 0 {{vdd}}
* victim up at t1, down at t2; aggressors: q low, i with the victim, o against it
{sources}

.tran {tstep} {tstop}
.meas tran q_in_r when v(q_v_in)={{thi_in_r*vdd}} rise=1
.meas tran q_dx_r when v(q_dx)={{tho_r*vdd}} rise=1
.meas tran q_ra_r when v(q_ra)={{thi_in_r*vdd}} rise=1
.meas tran q_y_r  when v(q_v_out)={{tho_r*vdd}} rise=1
.meas tran q_in_f when v(q_v_in)={{thi_in_f*vdd}} fall=1
.meas tran q_dx_f when v(q_dx)={{tho_f*vdd}} fall=1
.meas tran q_ra_f when v(q_ra)={{thi_in_f*vdd}} fall=1
.meas tran q_y_f  when v(q_v_out)={{tho_f*vdd}} fall=1
.meas tran i_in_r when v(i_v_in)={{thi_in_r*vdd}} rise=1
.meas tran i_dx_r when v(i_dx)={{tho_r*vdd}} rise=1
.meas tran i_ra_r when v(i_ra)={{thi_in_r*vdd}} rise=1
.meas tran i_y_r  when v(i_v_out)={{tho_r*vdd}} rise=1
.meas tran i_in_f when v(i_v_in)={{thi_in_f*vdd}} fall=1
.meas tran i_dx_f when v(i_dx)={{tho_f*vdd}} fall=1
.meas tran i_ra_f when v(i_ra)={{thi_in_f*vdd}} fall=1
.meas tran i_y_f  when v(i_v_out)={{tho_f*vdd}} fall=1
.meas tran o_in_r when v(o_v_in)={{thi_in_r*vdd}} rise=1
.meas tran o_dx_r when v(o_dx)={{tho_r*vdd}} rise=1
.meas tran o_ra_r when v(o_ra)={{thi_in_r*vdd}} rise=1
.meas tran o_y_r  when v(o_v_out)={{tho_r*vdd}} rise=1
.meas tran o_in_f when v(o_v_in)={{thi_in_f*vdd}} fall=1
.meas tran o_dx_f when v(o_dx)={{tho_f*vdd}} fall=1
.meas tran o_ra_f when v(o_ra)={{thi_in_f*vdd}} fall=1
.meas tran o_y_f  when v(o_v_out)={{tho_f*vdd}} fall=1
* quiet aggressors: largest bump at their receiver inputs while the victim rises / falls
{bump_meas}
.end
