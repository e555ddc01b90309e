* ==============================================================================
* serp_pair.ref.spice    Two serpentines and their dummies for LVS
* ==============================================================================
.subckt serp_pair A1 B1 A2 B2 VSS
XR1 A1 B1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1300
XR2 A2 B2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1300
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=100.99
XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=100.99
.ends
