# hushwire liberty: extract one layout (.mag) with parasitic resistance AND capacitance.
# Filled in by hushwire.liberty.extract (placeholders: upper-case words between at-signs).
# Run in the run folder: the .ext, .sim, .nodes, .res.ext and .spice files land there.
# Two netlists from one extraction:
#   @COUT@  capacitance only (the same commands as extract_cell.tcl, cthresh 0);
#   @RCOUT@ with extresist's resistor network (every net, rthresh 0). Magic's capacitors in this
#           second file are NOT used by hushwire (extresist moves coupling capacitance to the
#           substrate and keeps some of the original couplings as well, i.e. counts them twice);
#           hushwire re-attaches the capacitors of @COUT@ to the sub-nodes instead.
drc off
load @MAG@ -dereference
select top cell
extract path .
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o @COUT@
ext2sim labels on
ext2sim
extresist tolerance @TOL@
extresist all
ext2spice extresist on
ext2spice rthresh 0
ext2spice -o @RCOUT@
quit -noprompt
