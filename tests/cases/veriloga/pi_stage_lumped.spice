* ==============================================================================
* pi_stage_lumped.spice    Lumped pi stage with known parasitics
* ==============================================================================
* The switches are ideal, so that their on-resistance is the lumped value
* exactly: Rs 27, Rp 170, Ron1 5 and Ron2 15 ohm. The parasitics put in are
* 3 ohm in series with M1, 1 ohm in series with Rs, 20 ohm in the IN leg and
* 12 ohm in the OUT leg. M1 is off across 90 fF, which stands for Coff1, and
* IN and OUT are joined by 12 fF more. Each node holds a fixed capacitor to
* VSS and one that VGB switches in: 40 and 55 fF at IN, 35 and 50 fF at OUT.
*
* Each switch is a B source whose conductance its gate selects, 1e-12 S when
* off. The sw switch of ngspice stays at roff in an AC analysis, so it would
* leave the switched capacitors out.

.subckt pi_stage IN OUT VG VGB VSS

* series switch M1 and its contacts, across Rs and its heads
RSWITCH  IN sw 3
BM1      sw OUT I = V(sw, OUT) * (V(VG, VSS) > 0.9 ? 1 / 5 : 1e-12)
CM1      sw OUT 90f
RS       IN heads 27
RARRAY   heads OUT 1
CSERIES  IN OUT 12f

* shunt legs: switch at the RF node, Rp and the ground return to VSS
BM2A     IN na I = V(IN, na) * (V(VGB, VSS) > 0.9 ? 1 / 15 : 1e-12)
RPA      na returna 170
RLEGA    returna VSS 20
BM2B     OUT nb I = V(OUT, nb) * (V(VGB, VSS) > 0.9 ? 1 / 15 : 1e-12)
RPB      nb returnb 170
RLEGB    returnb VSS 12

* node capacitors, fixed and switched in by VGB
CNODEA   IN VSS 40f
BCA      IN ca I = V(IN, ca) * (V(VGB, VSS) > 0.9 ? 1e3 : 1e-12)
CATTA    ca VSS 55f
CNODEB   OUT VSS 35f
BCB      OUT cb I = V(OUT, cb) * (V(VGB, VSS) > 0.9 ? 1e3 : 1e-12)
CATTB    cb VSS 50f

.ends pi_stage
