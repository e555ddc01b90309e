* Case 1 of the second review: detector output load at tt 27 C
* ==============================================================================
* case1_output_load.spice    Diode load against a poly resistor string
* ==============================================================================
* corner.spice holds the model lines of one corner. The test writes it into
* the run folder from fleck.spice.corners.header before ngspice starts.

.include corner.spice

* ------------------------------------------------------------------------------
* Diode-connected nfet loads
* ------------------------------------------------------------------------------
* Each node carries 100 fF of comparator load and 20 fF of its own wiring. The
* 500 Mohm ro of the branch devices is held off the bias point by a 1 F
* capacitor, so that the diode alone carries the named current.

.subckt diode_load OUT
XD   OUT OUT 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
CL   OUT 0   100f
CN   OUT 0   20f
.ends diode_load

.subckt diode_load_ro OUT
XD   OUT OUT 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
CL   OUT 0   100f
CN   OUT 0   20f
RO   OUT BLK 500Meg
CB   BLK 0   1
.ends diode_load_ro

ID800 0 D800 DC 800p AC 1
ID420 0 D420 DC 420p AC 1
ID190 0 D190 DC 190p AC 1
XD800 D800 diode_load
XD420 D420 diode_load
XD190 D190 diode_load

IE800 0 E800 DC 800p AC 1
IE420 0 E420 DC 420p AC 1
IE190 0 E190 DC 190p AC 1
XE800 E800 diode_load_ro
XE420 E420 diode_load_ro
XE190 E190 diode_load_ro

* ------------------------------------------------------------------------------
* Poly resistor string
* ------------------------------------------------------------------------------
* 27 segments of sky130_fd_pr__res_xhigh_po_0p35, 100 um long, from OUT to a
* mid-rail node, with OUT held 50 mV below, at and above that node.

.subckt poly_string A B
XR1  A  N1  0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR2  N1 N2  0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR3  N2 N3  0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR4  N3 N4  0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR5  N4 N5  0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR6  N5 N6  0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR7  N6 N7  0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR8  N7 N8  0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR9  N8 N9  0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR10 N9 N10 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR11 N10 N11 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR12 N11 N12 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR13 N12 N13 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR14 N13 N14 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR15 N14 N15 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR16 N15 N16 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR17 N16 N17 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR18 N17 N18 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR19 N18 N19 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR20 N19 N20 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR21 N20 N21 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR22 N21 N22 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR23 N22 N23 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR24 N23 N24 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR25 N24 N25 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR26 N25 N26 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR27 N26 B   0 sky130_fd_pr__res_xhigh_po_0p35 l=100
.ends poly_string

VMID MID  0 0.9
VLO  PLO  0 0.85 AC 1
VNOM PNOM 0 0.90 AC 1
VHI  PHI  0 0.95 AC 1
XPLO  PLO  MID poly_string
XPNOM PNOM MID poly_string
XPHI  PHI  MID poly_string

.control
op
let diode_gm_id_800pa = @m.xd800.xd.msky130_fd_pr__nfet_01v8[gm] / @m.xd800.xd.msky130_fd_pr__nfet_01v8[id]
let diode_gm_id_420pa = @m.xd420.xd.msky130_fd_pr__nfet_01v8[gm] / @m.xd420.xd.msky130_fd_pr__nfet_01v8[id]
let diode_gm_id_190pa = @m.xd190.xd.msky130_fd_pr__nfet_01v8[gm] / @m.xd190.xd.msky130_fd_pr__nfet_01v8[id]
echo "diode_gm_id_800pa = $&diode_gm_id_800pa"
echo "diode_gm_id_420pa = $&diode_gm_id_420pa"
echo "diode_gm_id_190pa = $&diode_gm_id_190pa"

* small-signal values at 1 Hz
ac dec 20 1 1e6
let diode_r_800pa_mohm = vm(d800)[0] / 1e6
let diode_r_420pa_mohm = vm(d420)[0] / 1e6
let diode_r_190pa_mohm = vm(d190)[0] / 1e6
let load_r_800pa_mohm  = vm(e800)[0] / 1e6
let load_r_420pa_mohm  = vm(e420)[0] / 1e6
let load_r_190pa_mohm  = vm(e190)[0] / 1e6
let poly_g_minus_50mv_ns = mag(i(vlo))[0] * 1e9
let poly_g_zero_ns       = mag(i(vnom))[0] * 1e9
let poly_g_plus_50mv_ns  = mag(i(vhi))[0] * 1e9
echo "diode_r_800pa_mohm = $&diode_r_800pa_mohm"
echo "diode_r_420pa_mohm = $&diode_r_420pa_mohm"
echo "diode_r_190pa_mohm = $&diode_r_190pa_mohm"
echo "load_r_800pa_mohm = $&load_r_800pa_mohm"
echo "load_r_420pa_mohm = $&load_r_420pa_mohm"
echo "load_r_190pa_mohm = $&load_r_190pa_mohm"
echo "poly_g_minus_50mv_ns = $&poly_g_minus_50mv_ns"
echo "poly_g_zero_ns = $&poly_g_zero_ns"
echo "poly_g_plus_50mv_ns = $&poly_g_plus_50mv_ns"

* bandwidths into 120 fF
let edge = vm(d800)[0] / sqrt(2)
meas ac diode_bw_800pa_hz when vm(d800)=$&edge
let edge = vm(d420)[0] / sqrt(2)
meas ac diode_bw_420pa_hz when vm(d420)=$&edge
let edge = vm(d190)[0] / sqrt(2)
meas ac diode_bw_190pa_hz when vm(d190)=$&edge
let edge = vm(e800)[0] / sqrt(2)
meas ac load_bw_800pa_hz when vm(e800)=$&edge
let edge = vm(e420)[0] / sqrt(2)
meas ac load_bw_420pa_hz when vm(e420)=$&edge
let edge = vm(e190)[0] / sqrt(2)
meas ac load_bw_190pa_hz when vm(e190)=$&edge
.endc
.end
