crashbackups stop
drc off
extract style ngspice({{ variant }})
load {{ cell }}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0

# capacitance alone
extract no resistance
extract all
ext2spice -o {{ cell }}.c.spice

# resistors only, because the capacitors of this pass turn coupling into capacitance to VSS and count some twice
extract do resistance
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist simplify off
extresist all
ext2spice extresist on
ext2spice -o {{ cell }}.rc.spice
quit -noprompt
