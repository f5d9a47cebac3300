* hushwire pre-driver output resistance: {cell} arc {inpin}->{outpin}, corner {corner}, {temp} C
* the transistor-level cell with its switching pin held static at 0 and at VDD; a 1 A AC
* current into the output stage's gate net (the pre-driver's output, {gnode}) at {freq:g} Hz
* (far below the node's RC corner): Re v({gnode}) = the pre-driver's small-signal on-resistance
* at its rail (output stage's gate capacitance in parallel, negligible at that frequency)
{lib_line}
.include "{cell_spice}"
.temp {temp}
Vdd vpwr 0 {vdd}
Vhi shi 0 {vdd}
Vlo slo 0 0
Va a 0 dc 0
X1 {cell_pins} {cellname}
Ih 0 {gnode} dc 0 ac 1

.control
set noaskquit
foreach vin 0 {vdd}
alter va dc = $vin
op
let vgdc = v({gnode})
echo "RDC $vin $&vgdc"
ac lin 1 {freq:g} {freq:g}
let zr = real(v({gnode}))
let zi = imag(v({gnode}))
echo "RAC $vin $&zr $&zi"
end
.endc
.end
