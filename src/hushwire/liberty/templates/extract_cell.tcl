# hushwire liberty: extract one kit cell layout (.mag) with parasitic capacitance.
# Filled in by hushwire.liberty.extract (placeholders: upper-case words between at-signs).
# Run in the run folder: the .ext and .spice files land there. Capacitance only (no resistance:
# extresist is not run); every coupling/substrate cap is kept (cthresh 0).
drc off
load @MAG@ -dereference
select top cell
extract path .
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o @OUT@
quit -noprompt
