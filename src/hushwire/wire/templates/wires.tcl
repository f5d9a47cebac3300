# hushwire rlc: draw parallel wires at several lengths, extract each cell.
# Filled in by hushwire.wire.magic (placeholders: upper-case words between at-signs). Units: microns.
drc off
snap internal
set layer  @LAYER@
set names  {@NAMES@}
set ylo    {@YLO@}
set yhi    {@YHI@}
foreach tag {@TAGS@} len {@LENGTHS@} {
    load wires_$tag
    foreach n $names y0 $ylo y1 $yhi {
        box 0um ${y0}um ${len}um ${y1}um
        paint $layer
        label $n c $layer
    }
    save wires_$tag
    extract all
    ext2spice cthresh 0 rthresh 0
    ext2spice
}
quit -noprompt
