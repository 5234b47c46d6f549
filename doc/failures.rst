======================================================================
failures.rst   design failures, causes and fixes
======================================================================

Each entry is a failure met while building the design, with its cause and
the fix that was made. Figures are from the schematic.

1. Shunt resistor held at minimum length
========================================

The 1 dB bit stayed near 0.83 dB at 2 GHz however low its R2 was aimed.
At 2.85 um width the head resistance alone is about 115 ohm, so an R2 near
180 ohm asked for a body under the 0.5 um minimum length and the length
was held at the minimum. R2 of atten_1 is now 5.73 um wide.

2. Too few shunt units in the 8 dB section
==========================================

The first atten_8 used two R2 units for 44 ohm. Each unit then needed 88
ohm, under the 59 ohm head plus a minimum body, so the section reached
8 dB only with a mismatched R1 and R2 pair. R2 is now four units in
atten_8 and two in atten_4.

3. Output match of the 16 dB state
==================================

With the two 8 dB sections of the 16 dB bit abutted, the off capacitance
of four large stacks sat on one node, and |S22| reached -9.5 dB at 3 GHz
in the 16 dB state at tt. An inductor of 0.5 nH now joins the two halves
inside atten_16, which brought the worst |S22| of every state below
-15 dB at tt.

4. Pads centred at the typical corner alone
===========================================

Centred at tt, the chain gave an RMS attenuation error of 0.611 dB at
ff_cold and an added phase of 6.6 degrees at ss_cold. Every bit's aim and
Cc were then centred on the mean of the errors at ss_hot and ff_cold, and
Cc on the middle of each bit's phase range over all five corners, which
gave at most 0.49 dB and 3.3 degrees over the five corners (sparams bench,
one run per corner, schematic).

5. Supply vector renamed by the node name
=========================================

The sideband post script found no vector vdd, because ngspice writes a
vector of the same name as a node as v(vdd). The sideband deck now names
its supply node supply, so the constant vector vdd keeps its name.
