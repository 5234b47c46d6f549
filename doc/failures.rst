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
minutes of CPU time. A tone that rises over 2 ns, in place of the full
sine at t = 0, stopped the same +24 dBm run at 3.8 ns on the body node of
MS1 in the 8 dB section, and was not kept. The sweep up to +22 dBm
completes at ss_cold. The row stands in signoff/pending until the sweep
converges at ss_cold (attempts 1 and 2).

The wells and the deep n-well self-bias at high drive over tens of ns. At
ss_hot, from +18 to +22 dBm, the gain still falls by about 0.06 dB every
5 ns after the 30 ns wait, so the P1dB figures may read 0.3 to 0.5 dB
high. The margin to the +5 dBm limit is far larger.

7. Cost and floor of the confirming sideband transient
======================================================

The plan budgeted 4 CPU-minutes for sideband_tran. A whole ripple period
at 1/64 of a carrier period needs about 170,000 steps, and each transient
holds about 437,000 points over 1.3 us. The floor of the no-ripple run is
set by the integration, not by the circuit:

- With trapezoidal integration the wells and the deep n-well drift by
  millivolts, and the floor is near -58 dBc.
- With gear and reltol = 1e-4 the floor is near -45 dBc.
- With gear and reltol = 1e-5 (the bench as it stands) the step count
  doubles after about 250 ns and the carrier envelope jitters by 0.02 to
  0.04 dB. At tt the ripple run gives -61.9 dBc and the no-ripple run
  -61.4 dBc, against the S21 estimate of -71.0 dBc, in 46 CPU-minutes.
- With gear and reltol = 1e-6, tried on an earlier copy of the cells, each
  transient took about 22 CPU-minutes and the no-ripple run still drifted
  by 0.012 dB over about 700 ns, within 2 dB of the estimate.

The transient therefore resolves neither the sideband nor its floor, and
the row stands in signoff/pending as attempt 1. The S21 estimate, which
gates supply_sideband, is -68.1 to -74.9 dBc over the five corners. The
next attempt needs a settled start (the deep n-well network of about
200 kohm settles over hundreds of ns) and a floor at least 20 dB under the
estimate before its figure counts.

8. Settling of state 31 depends on the integration
==================================================

With trapezoidal integration the settle bench shows a 250 MHz, 0.3 dB
ripple on the envelope in state 31 at ss_hot, and the run cannot be
decided. With gear, which the bench uses, tt shows a 0.13 dB plateau about
24 ns after the 32 to 31 edge and gives 36 ns, where trapezoidal gave
22 ns. The settling figure is therefore uncertain by 10 to 15 ns against
the 40 ns stretch limit. The 31 to 32 change also passes about 9 dB more
signal for a moment before it settles (major-carry glitch).
