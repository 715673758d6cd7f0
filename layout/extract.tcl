# Block extraction

set root [file normalize [file join [file dirname [info script]] ..]]
set cell $::env(CELL)
crashbackups stop
drc off
gds read [file join $root build layout $cell.gds]
load $cell
select top cell
expand

# capacitance only, parallel fingers merged into one device each
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o [file join $root build layout ${cell}_extracted.spice]
quit -noprompt
