* ==============================================================================
* step_attenuator.spice    Switched two-section stand-in for the sparam bench
* ==============================================================================
* The cell has the ports of the step attenuator and two pi sections in
* cascade, joined by a capacitor to VSS. B0 switches the first section and B1
* the second from through to attenuating. When a bit is low, its series arm
* is bypassed and its shunt legs are open. When it is high, the bypass opens
* and the legs close. Each series arm holds a capacitor across its resistor.
* The sections are unequal, so the four states differ in loss, step and
* phase. No kit model is used, and the tests read the values below for their
* ABCD calculation.
*
* Each switch is a B source whose conductance its control selects, goff when
* open. The sw switch of ngspice stays at roff in an AC analysis, so it would
* not switch the sections.

.param vdd     = 1.8
.param rbypass = 2.0
.param rshunt  = 5.0
.param goff    = 1e-12
.param rs0     = 22.0
.param rp0     = 215.0
.param cs0     = 100e-15
.param cmid    = 200e-15
.param rs1     = 27.0
.param rp1     = 235.0
.param cs1     = 60e-15

.subckt step_attenuator RFIN RFOUT B0 B1 VDD VSS

* first section, switched by B0
BBYPASS0 RFIN mid I = V(RFIN, mid) * (V(B0, VSS) > 0.5 * V(VDD, VSS) ? goff : 1 / rbypass)
RS0      RFIN mid {rs0}
CS0      RFIN mid {cs0}
BLEGA0   RFIN lega0 I = V(RFIN, lega0) * (V(B0, VSS) > 0.5 * V(VDD, VSS) ? 1 / rshunt : goff)
RPA0     lega0 VSS {rp0}
BLEGB0   mid legb0 I = V(mid, legb0) * (V(B0, VSS) > 0.5 * V(VDD, VSS) ? 1 / rshunt : goff)
RPB0     legb0 VSS {rp0}

* joint of the sections
CMID     mid VSS {cmid}

* second section, switched by B1
BBYPASS1 mid RFOUT I = V(mid, RFOUT) * (V(B1, VSS) > 0.5 * V(VDD, VSS) ? goff : 1 / rbypass)
RS1      mid RFOUT {rs1}
CS1      mid RFOUT {cs1}
BLEGA1   mid lega1 I = V(mid, lega1) * (V(B1, VSS) > 0.5 * V(VDD, VSS) ? 1 / rshunt : goff)
RPA1     lega1 VSS {rp1}
BLEGB1   RFOUT legb1 I = V(RFOUT, legb1) * (V(B1, VSS) > 0.5 * V(VDD, VSS) ? 1 / rshunt : goff)
RPB1     legb1 VSS {rp1}

.ends step_attenuator
