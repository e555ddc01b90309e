#!/bin/sh
# ==============================================================================
# serp_lvs.sh    Netgen LVS of a serpentine cell against one line
# ==============================================================================
# Run: serp_lvs.sh CELL LENGTH_UM   (in the run folder, after serp_extract.tcl)
cell=$1
l=$2
cat > $cell.ref.spice <<END
.subckt $cell A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=$l
.ends
END
netgen -batch lvs "$cell.spice $cell" "$cell.ref.spice $cell" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $cell.lvs > $cell.netgen.log 2>&1
tail -3 $cell.lvs
