# Capacitance extraction of one drawn block
set cell $env(CELL)
gds readonly false
load ../layout/$cell -silent
select top cell
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o $cell.spice
quit -noprompt
