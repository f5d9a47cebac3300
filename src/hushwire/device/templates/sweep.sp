* hushwire device sweep: Id(Vgs,Vds) of every listed device at every listed temperature, one session.
* Two normalised sources drive all devices: x -> Vds = x*vdd, y -> Vgs = y*vdd (pMOS: negative).
{lib_line}
.param npts_ds={nds} npts_gs={ngs}
Vx x 0 0
Vy y 0 0
{devices}
.control
set wr_singlescale
foreach t {temps}
  option temp=$t
  dc Vx 0 {xend} {dx} Vy 0 {yend} {dy}
  wrdata id_t$t {vectors}
end
.endc
.end
