* hushwire fdtd proof 2: {title}
* Kit standard cells (transistor level, BSIM via the combined model library) drive the same
* coupled RLC ladders the FDTD discretises; one model load, temperatures looped in .control.
{lib_line}
.include "{cell_spice}"
.options reltol={reltol} abstol=1e-12 vntol=1e-7
{netlist}

.control
set noaskquit
foreach t {temps}
  option temp=$t
  tran {tstep} {tstop} 0 {tmax}
  wrdata {outfile}_t$t {vectors}
end
.endc
.end
