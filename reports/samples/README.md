# Liberty sample

`sky130_fd_sc_hd__ss_150C_1v60.lib`: a small sample written by
`hushwire lib --cells inv_1,buf_1,buf_4,nand2_1,nor2_1,xor2_1,dfrtp_1 --corner ss --temp 150 --vdd 1.6 --index 5x5`
from hushwire's own ngspice runs (kit transistor netlists, `combined/sky130.lib.spice` ss section).
150 C extrapolates the kit's models; the file says so in its header. It is a sample to look at;
the landing check regenerates its libraries from scratch and never reads this file.
OpenSTA 3.1.0 reads it with no warning (`read_liberty`).
