# ==============================================================================
# serp_extract.tcl    LVS netlist of a serpentine test cell
# ==============================================================================
# Run: SERP_CELL=serp_one magic -dnull -noconsole -rcfile <sky130A.magicrc> serp_extract.tcl
# Reads <cell>.gds, writes <cell>.spice.

set cell serp_one
if {[info exists ::env(SERP_CELL)]} {set cell $::env(SERP_CELL)}

gds read $cell.gds
load $cell
select top cell
extract all
ext2spice lvs
ext2spice -o $cell.spice
quit -noprompt
