# amber-gate cell extraction: capacitance only, into the project's build folder
#
# Magic sources this file from its standard input after three variables are set:
#   cell  the kit cell's name
#   mag   the kit folder that holds CELL.mag
#   out   the folder for the .ext files and CELL.spice (build/extract)

crashbackups stop
drc off

# Load the kit's layout read-only, with its subcells from the kit
load $mag/$cell.mag -dereference

# Write every .ext file under out, never beside the layout in the kit
extract path $out

# Extract capacitance to substrate and between nets with Magic's other default options, and
# no resistance network (extresist is never run). Turning every option off first and back on
# one by one gave inv_1 coupling tens to hundreds of times larger and no substrate capacitance.
extract do capacitance
extract do coupling
extract all

# Write one flat subcircuit with the layout's port order, leaving out capacitors under 1 aF
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0.001
ext2spice -p $out -o $out/$cell.spice
