* hushwire playback: kit BSIM device beside its level-6 (nth-power) cards, one per temperature.
* Same normalised drive as sweep.sp: Vds = x*vdd, Vgs = y*vdd (pMOS: negative); magnitudes compared.
* Each level-6 card has tnom = its temperature, so MOS6's own temperature scaling is inert there.
{lib_line}
Vx x 0 0
Vy y 0 0
Ed d 0 x 0 {gain}
Eg g 0 y 0 {gain}
Xbsim d g 0 0 {device} w={w} l={l}
{cards}
{level6_devices}
.control
set wr_singlescale
foreach t {temps}
  option temp=$t
  dc Vx 0 {xend} {dx} Vy 0 {yend} {dy}
  wrdata pb_t$t {vectors}
end
.endc
.end
