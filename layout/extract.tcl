# Flat capacitance-only extraction of one drawn cell, for layout/merge_fingers.py
# CELL=tia_core magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl

set cell $env(CELL)
set gds [file normalize build/layout/$cell.gds]
set work build/merged/$cell
file mkdir $work

gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "no cell $cell in $gds"
    exit 1
}
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

# ext2spice looks for the .ext files in the working folder only, so both run there.
cd $work

# capacitance only
extract do capacitance
extract do coupling
extract no resistance
extract all

# one device a finger, every capacitor
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top on
ext2spice -o magic.spice

quit -noprompt
