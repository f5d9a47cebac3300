* hushwire replay of the OpenSTA write_path_spice deck {path_deck}
* corner {corner}, {temp} C, vdd {vdd} V; thresholds from the Liberty header of {liberty}
.temp {temp}
.param vdd={vdd}
.param thi_in={th_in} thi_out={th_out} ths_lo={th_lo} ths_hi={th_hi}
.include "{body}"
* output load set by set_load (write_path_spice does not write it)
Cload_hw {out_node} 0 {cload}
.tran {tstep} {tstop}
* edges: in {e_in}, driver out {e_dx}, receiver in {e_ra}, receiver out {e_rx}
.meas tran t_in   when v({n_in})={{thi_in*vdd}}  {e_in}=1
.meas tran t_da   when v({n_da})={{thi_in*vdd}}  {e_in}=1
.meas tran t_dx   when v({n_dx})={{thi_out*vdd}} {e_dx}=1
.meas tran t_ra   when v({n_ra})={{thi_in*vdd}}  {e_ra}=1
.meas tran t_rx   when v({n_rx})={{thi_out*vdd}} {e_rx}=1
.meas tran t_y    when v({n_y})={{thi_out*vdd}}  {e_rx}=1
.meas tran s_dx_lo when v({n_dx})={{ths_lo*vdd}} {e_dx}=1
.meas tran s_dx_hi when v({n_dx})={{ths_hi*vdd}} {e_dx}=1
.meas tran s_ra_lo when v({n_ra})={{ths_lo*vdd}} {e_ra}=1
.meas tran s_ra_hi when v({n_ra})={{ths_hi*vdd}} {e_ra}=1
.meas tran s_rx_lo when v({n_rx})={{ths_lo*vdd}} {e_rx}=1
.meas tran s_rx_hi when v({n_rx})={{ths_hi*vdd}} {e_rx}=1
.end
