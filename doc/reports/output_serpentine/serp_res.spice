* ==============================================================================
* serp_res.spice    One 1300 um xhigh_po_0p35 against 13 x 100 um
* ==============================================================================
* Run: sed "s|PDK_ROOT|$PDK_ROOT|" serp_res.spice > run.sp && ngspice -b run.sp
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
.control
set num_threads=1
set numdgt=10
.endc

* one long device
V1 a1 0 dc 0
X1 a1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1300

* 13 segments in series
V2 a2 0 dc 0
XS1 a2 n1 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS2 n1 n2 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS3 n2 n3 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS4 n3 n4 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS5 n4 n5 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS6 n5 n6 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS7 n6 n7 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS8 n7 n8 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS9 n8 n9 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS10 n9 n10 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS11 n10 n11 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS12 n11 n12 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XS13 n12 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100

.control
foreach v 0.01 0.2
  alter V1 dc = $v
  alter V2 dc = $v
  op
  let r1 = $v / -i(V1)
  let r13 = $v / -i(V2)
  let v = $v
  let d = 100 * (r1 - r13) / r13
  print v r1 r13 d
end
quit
.endc
.end
