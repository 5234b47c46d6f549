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

6. Compression sweep stops at ss_cold
=====================================

At ss_cold the p1db bench stops with "Timestep too small" on the body node
of MS1 in the 2 dB section, early in one of the high-drive transients, so
input_p1db has no figure there. The other four corners give 19.1 to
20.7 dBm (p1db bench, one run per corner, schematic). Gear integration,
tried once at ss_cold, had not finished the sweep after more than ten
minutes of CPU time. The row stands in signoff/pending until the sweep
converges at ss_cold.

7. Cost and floor of the confirming sideband transient
======================================================

The plan budgeted 4 CPU-minutes for sideband_tran. A whole ripple period
at 1/64 of a carrier period needs about 170,000 steps, and the floor of
the no-ripple run depends on the tolerances. With reltol = 1e-4 the floor
was -46 dBc, far above the -71 dBc estimate. With reltol = 1e-5 and gear
integration the floor fell to -87 to -92 dBc, but each transient then
takes about 20 CPU-minutes, so the bench takes about 40 minutes and is the
longest run of CI. The bench holds reltol = 1e-5 over 1.3 us and measures
from 300 ns, after the wells have settled.

With the centred netlists at tt the ripple run gives -61.9 dBc (larger
sideband, window from 300 ns) against the S21 estimate of -71.0 dBc, so
the transient does not confirm the estimate within 3 dB. The estimate
holds every node at a static supply, while at 1 MHz the ripple also
reaches the switch bodies through the deep n-well, which is tied to VDD
through about 200 kohm, and through the p-well junctions. Both figures
meet the -50 dBc limit. The row stands in signoff/pending.
