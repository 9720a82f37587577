drc off
set cell $env(CELL)
load $cell
select top cell
extract no resistance
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o ${cell}_all.spice
quit -noprompt
