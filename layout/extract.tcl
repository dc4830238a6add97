# Extraction of pga_core for simulation, as the sign-off's own (flat,
# capacitance only), with two differences. Parallel fingers of one device are
# merged into one instance with M, which the kit's MOS subcircuits pass to the
# model as its multiplier (current, charge, and a mismatch sigma for the whole
# area). Coupling below 0.5 fF is left out, about 4 % of the extracted
# capacitance. Split into its 452 fingers with every coupling capacitor, the
# core made a whole-circuit transient 2.5 times slower than with the
# schematic at typical, and more at slow_cold; merged, it has 151 devices.
# The Makefile then puts back the schematic's port order, leaves out the
# capacitors to floating metal and sets pre_layout=0 on the MOS.
# Run from the project's root: magic -dnull -noconsole -rcfile MAGICRC layout/extract.tcl
crashbackups stop
drc off
gds read build/gds/pga_core.gds
load pga_core
select top cell
expand
# Flat, as the sign-off extracts it: the device cells join their wires by
# overlap, which a hierarchical extraction can split.
flatten pga_core_flat
load pga_core_flat
select top cell
cd build/pex
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0.5
ext2spice merge conservative
ext2spice -o pga_core_flat.spice
quit -noprompt
