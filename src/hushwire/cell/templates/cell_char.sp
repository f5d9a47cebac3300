* hushwire cell characterisation: {cell} arc {inpin}->{outpin}, corner {corner}, {temp} C
* (1) AC small-signal caps of the output stage alone (Cm = Cdg, Ctot = Cdd) on a Vg x Vo grid,
*     and its DC current (pull-down minus pull-up) at the same points
* (2) transistor-level cell: input ramp x load sweep; 50% delays, 20-80% slews, internal-node
*     ramp (multi-stage cells) and input charge (Cin)
{lib_line}
.include "{cell_spice}"
.temp {temp}
.param vdd={vdd} tr=100p thalf=2n t0={t0} cl=10f
.option reltol=1e-4
Vdd vpwr 0 {{vdd}}
Vhi shi 0 {{vdd}}
Vlo slo 0 0

* ---- full cell, switching pin driven by a ramp, side pins static ----
Vin a 0 pwl(0 0 {{t0}} 0 {{t0+tr}} {{vdd}} {{t0+thalf}} {{vdd}} {{t0+thalf+tr}} 0)
X1 {cell_pins} {cellname}
Cl y 0 {{cl}}

* ---- output stage alone: gate net sg, output so, side nets at shi/slo ----
Vg sg 0 dc 0 ac 0
Vo so 0 dc 0 ac 0
{stage_lines}

.control
set noaskquit
* (1) capacitances at {freq:g} Hz
foreach vgv {vg_grid}
foreach vov {vo_grid}
alter vg dc = $vgv
alter vo dc = $vov
op
let idc = -i(vo)
echo "ID $vgv $vov $&idc"
alter @vg[acmag] = 1
alter @vo[acmag] = 0
ac lin 1 {freq:g} {freq:g}
let cm = imag(i(vo))/(2*pi*{freq:g})
echo "CM $vgv $vov $&cm"
alter @vg[acmag] = 0
alter @vo[acmag] = 1
ac lin 1 {freq:g} {freq:g}
let ct = -imag(i(vo))/(2*pi*{freq:g})
echo "CT $vgv $vov $&ct"
end
end
* (2) transients, one block per (input slew, load) case
{cases}
.endc
.end
