======================================================================
datasheet.rst   arustep-atten 6-bit step attenuator
======================================================================

1. Description
==============

arustep-atten is a passive 6-bit digital step attenuator on SKY130 for one
element channel of a phased array. It sets 0 to 31.5 dB in 0.5 dB steps
between two 50 ohm ports from 1 to 3 GHz. Every bit carries a
shunt-capacitor compensation network in its ground branch, so the
insertion phase stays within a few degrees of the reference state in every
state. The IP draws only leakage from its 1.8 V supply, which reaches the
RF path only through the switch gates and the well ties, so 30 mV of
ripple on that rail gives sidebands more than 75 dB under the carrier.

The main features are listed below.

- 64 states, 0.5 dB LSB, static 1.8 V CMOS state pins, D5 to D0
- RMS attenuation error at most 0.49 dB and added phase at most 4.2 deg
  over 1 to 3 GHz at the five corners
- Reference-state insertion loss at most 3.8 dB, |S11| and |S22| under
  -12.9 dB in every state
- Input P1dB above +20 dBm at 2 GHz
- Supply sideband under -75 dBc for 30 mV of 1 MHz ripple
- Quiescent current of a few nA, settling within 36 ns
- 8 dB section and driver drawn and extracted with wire resistance; a
  Verilog-A model of the chain within 0.03 dB of the transistors

2. Block diagram
================

The six bits are cascaded in the order 4, 0.5, 1, 8, 2 and 16 dB, joined
by lumped inductors (L) with a Q of 12. The 0.5 and 1 dB bits are
simplified shunt T sections, the 2, 4 and 8 dB bits are switched T
sections, and the 16 dB bit is two 8 dB sections driven together. Each bit
has a two-inverter driver (drv) under it, which turns its state pin into
the complementary pair Vc and Vcn.

    RFIN -+-[4 T]-L-[0.5 sh]-L-[1 sh]-L-[8 T]-L-[2 T]-L-[8 T]-L-[8 T]-L-+- RFOUT
          Rdc  |        |         |        |       |      \       /          Rdc
             drv(D3)  drv(D0)   drv(D1)  drv(D4) drv(D2)    drv(D5)

Rdc is about 20 kohm from each port to VSS, which holds the RF path at 0 V
when the ports are coupled through capacitors. The last inductor, after
the 16 dB bit, tunes out the port capacitance of the 16 dB end and holds
the output match. The inductors (0.4 to 0.6 nH) lie outside the drawn
core.

3. Pins
=======

The pins are listed in the following table.

| Pin   | Type   | Function |
|-------|--------|----------|
| RFIN  | RF     | 50 ohm port 1, DC level VSS |
| RFOUT | RF     | 50 ohm port 2, DC level VSS; the network is symmetric |
| D0    | input  | 0.5 dB bit, high attenuates |
| D1    | input  | 1 dB bit |
| D2    | input  | 2 dB bit |
| D3    | input  | 4 dB bit |
| D4    | input  | 8 dB bit |
| D5    | input  | 16 dB bit |
| VDD   | supply | 1.62 to 1.98 V, drivers and switch gates |
| VSS   | ground | RF and supply ground |

4. Control
==========

State N is D5..D0 read as a binary number, and its nominal attenuation is
0.5 N dB relative to state 0, the reference state. Each bit is set by its
own pin, as the following table shows.

| D5 | D4 | D3 | D2 | D1 | D0 | State | Nominal attenuation (dB) |
|----|----|----|----|----|----|-------|--------------------------|
| 0  | 0  | 0  | 0  | 0  | 0  | 0     | 0 (reference)            |
| 0  | 0  | 0  | 0  | 0  | 1  | 1     | 0.5                      |
| 0  | 0  | 0  | 0  | 1  | 0  | 2     | 1.0                      |
| 0  | 0  | 0  | 1  | 0  | 0  | 4     | 2.0                      |
| 0  | 0  | 1  | 0  | 0  | 0  | 8     | 4.0                      |
| 0  | 1  | 0  | 0  | 0  | 0  | 16    | 8.0                      |
| 1  | 0  | 0  | 0  | 0  | 0  | 32    | 16.0                     |
| 1  | 1  | 1  | 1  | 1  | 1  | 63    | 31.5                     |

The simulated attenuation of every state relative to state 0 at 2 GHz is
given in the next table, with rows by D5..D3 and columns by D2..D0 (tt,
extracted core, run "ci-27e0095", printed by scripts/state_table.tcl from
that run's sparams bench).

| D5..D3 / D2..D0 |   000 |   001 |   010 |   011 |   100 |   101 |   110 |   111 |
|-----------------|-------|-------|-------|-------|-------|-------|-------|-------|
| 000             |  0.00 |  0.41 |  0.86 |  1.24 |  1.99 |  2.42 |  2.88 |  3.27 |
| 001             |  3.98 |  4.38 |  4.83 |  5.20 |  5.97 |  6.40 |  6.85 |  7.24 |
| 010             |  8.02 |  8.46 |  8.94 |  9.35 | 10.00 | 10.45 | 10.93 | 11.34 |
| 011             | 12.02 | 12.45 | 12.92 | 13.33 | 14.00 | 14.44 | 14.91 | 15.32 |
| 100             | 15.97 | 16.41 | 16.88 | 17.28 | 17.97 | 18.41 | 18.89 | 19.30 |
| 101             | 19.96 | 20.39 | 20.86 | 21.25 | 21.96 | 22.40 | 22.87 | 23.27 |
| 110             | 23.99 | 24.44 | 24.92 | 25.33 | 25.97 | 26.43 | 26.91 | 27.32 |
| 111             | 27.99 | 28.43 | 28.90 | 29.30 | 29.98 | 30.42 | 30.90 | 31.30 |

A state change at the pins takes effect through the drivers and the gate
resistors, and the output settles within 0.1 dB of its final level in at
most 35.5 ns (section 5).

5. Electrical characteristics
=============================

5.1 Conditions
--------------

The five corners below cover the supply range of 1.62 to 1.98 V and -40 to
85 C. The passives (res_high_po and cap_mim_m3_1) follow the process
corner, with low values at ff and high values at ss.

| Corner  | MOS | VDD (V) | Temperature (C) | Passives |
|---------|-----|---------|-----------------|----------|
| tt      | tt  | 1.80    | 27              | typical  |
| ss_cold | ss  | 1.62    | -40             | high     |
| ss_hot  | ss  | 1.62    | 85              | high     |
| ff_hot  | ff  | 1.98    | 85              | low      |
| ff_cold | ff  | 1.98    | -40             | low      |

Every figure below is taken between 50 ohm ports with the whole chain as
transistors, the 8 dB sections and the drivers from their extraction with
wire resistance, and the other sections from their schematics with
estimated wire loads (the view named "extracted core").

5.2 Characteristics over the corners
------------------------------------

The following table gives the least value over the five corners, the
value at tt and the greatest value, for run "ci-27e0095", before the
output inductor was added. Run "ci-3501429" with the output inductor gave
3.71 dB of loss, 0.493 dB of RMS error and 4.13 deg of added phase at
worst, |S11| under -12.97 dB and |S22| under -13.46 dB (README section 2),
and the curves of section 6 are still those of run "ci-27e0095". Band figures are
the worst over 1 to 3 GHz in 100 MHz steps and over the states they name.

| Parameter | Condition | Min | Typ (tt) | Max | Unit | Limit | View |
|-----------|-----------|-----|----------|-----|------|-------|------|
| Smallest step between adjacent states | 2 GHz | 0.317 (ss_hot) | 0.371 | 0.427 (ff_cold) | dB | at least 0.1 | extracted core |
| Insertion loss, reference state | 1 to 3 GHz | 2.73 (ff_cold) | 3.26 | 3.79 (ss_hot) | dB | at most 6.0 | extracted core |
| RMS attenuation error, 64 states | 1 to 3 GHz | 0.147 (tt) | 0.147 | 0.485 (ss_cold) | dB | at most 0.6 | extracted core |
| Added phase, any state to state 0 | 1 to 3 GHz | 1.54 (tt) | 1.54 | 4.73 (ss_cold) | deg | within 6.0 | extracted core |
| Worst \|S11\| | all states, 1 to 3 GHz | -13.60 (ss_hot) | -12.71 | -11.74 (ff_cold) | dB | under -10 | extracted core |
| Worst \|S22\| | all states, 1 to 3 GHz | -13.12 (ff_cold) | -12.30 | -10.98 (ss_hot) | dB | under -10 | extracted core |
| Input P1dB | reference state, 2 GHz | 20.56 (ss_cold) | 21.86 | 21.86 (tt) | dBm | at least +5 (+8 stretch) | extracted core |
| Supply sideband, S21 estimate | state 32, 2 GHz, 30 mV at 1 MHz | -78.27 (ff_hot) | -77.63 | -75.97 (ss_hot) | dBc | at most -50 | extracted core |
| Settling to 0.1 dB | worst state change | 16.5 (ff_cold) | 24.0 | 35.5 (ss_cold) | ns | at most 40 (stretch) | extracted core |
| Model against transistors | 64 states, 2 GHz | 0.0199 (ss_cold) | 0.0205 | 0.0285 (ss_hot) | dB | at most 0.2 | model |

The figures below are taken at tt alone.

| Parameter | Condition | Value | Unit | Limit | View |
|-----------|-----------|-------|------|-------|------|
| RMS attenuation error, mismatch | 10 fixed-seed samples, worst sample | 0.163 | dB | at most 0.6 | extracted core |
| Sideband transient against the estimate | two-copy transient, 16 dB state | 0.16 | dB | within 3 | extracted core |
| Sideband transient floor | the same run without ripple | -117.1 | dBc | none | extracted core |
| Quiescent current | 1.8 V, 27 C, from a transient | 0.0026 | uA | at most 1 | extracted core |

The model row is the model bench's (section 8). The P1dB sweep may read 0.3 to 0.5 dB high, because the wells
self-bias slowly at high drive (doc/failures.rst section 6).

5.3 Crossings of the ranges
---------------------------

The corners of section 5.1 hold the passives with the process. The
crossings below set them against the transistors, and at four of them the
chain misses the RMS error row, the added phase row or both. Those rows stand in signoff/pending with their
figures, after three recorded attempts (doc/failures.rst sections 9 and
12), so the figures below are unmet where marked.

| Corner | MOS, VDD, temperature, passives | RMS error (dB) | Added phase (deg) | Insertion loss (dB) | Worst S11, S22 (dB) | Run |
|--------|---------------------------------|----------------|-------------------|---------------------|---------------------|-----|
| ss_hot_plow | ss, 1.62 V, 85 C, low | 0.827 (unmet) | 8.04 (unmet) | 3.76 | -12.69, -11.82 | ci-27e0095 |
| ff_cold_phigh | ff, 1.98 V, -40 C, high | 0.920 (unmet) | 9.24 (unmet) | 2.73 | -12.54, -12.38 | ci-27e0095 |
| ff_hot_lowv | ff, 1.62 V, 85 C, low | 0.511 | 3.90 | 3.26 | -13.11, -12.43 | ci-27e0095 |
| ss_cold_plow | ss, 1.62 V, -40 C, low | 0.348 | 5.67 | none | -11.96, -12.03 | make crossings-record |
| ff_hot_phigh | ff, 1.98 V, 85 C, high | 0.499 | 7.00 (unmet) | none | -13.79, -12.05 | make crossings-record |
| ff_cold_lowv | ff, 1.62 V, -40 C, low | 0.341 | 1.83 | none | -11.94, -12.94 | make crossings-record |
| ss_hot_highv_plow | ss, 1.98 V, 85 C, low | 0.607 (unmet) | 7.25 (unmet) | none | -12.35, -11.96 | make crossings-record |

Run "ci-3501429", with the output inductor, gave 0.940 dB and 8.89 deg at
ff_cold_phigh, and run "centre-5813afd" 0.757 dB and 8.28 deg at
ss_hot_plow, 7.50 deg at ss_hot_highv_plow and 6.55 deg at ff_hot_phigh
(doc/failures.rst section 21).

The step of a switched T section follows its switches' on resistance,
which does not track the passives, and the lag of each Cc scales with R1
times Cc while the lead it cancels does not. A channel that needs the
full accuracy at those crossings must calibrate the state table.

6. Typical performance curves
=============================

The curves below come from the sparams bench of run "ci-27e0095" on the
extracted core, drawn by scripts/datasheet_plots.tcl (`make datasheet-plots`).

.. figure:: attenuation.png

   Attenuation of the 64 states from 1 to 3 GHz, tt.

.. figure:: error.png

   RMS attenuation error against frequency at the five corners.

.. figure:: phase.png

   Added phase of each state at 1, 2 and 3 GHz, tt.

.. figure:: match.png

   Worst |S11| and |S22| over the states, tt.

The Verilog-A model extends the sweep to 0.5 to 4 GHz. Its curves below
are the model's, fitted at tt over 1 to 3 GHz by `make model-record`, so outside
that band they are an extrapolation.

.. figure:: model_sweep.png

   Attenuation of the 64 states from 0.5 to 4 GHz, Verilog-A model, tt.

7. Drawn core
=============

The 8 dB section (atten_8, which also makes both halves of the 16 dB bit)
and the driver (atten_drv) are drawn by the Magic Tcl scripts in layout/.
They are signed off in signoff/atten_core.toml, and every bench of the
chain simulates their extraction. The figures are given in the following
table (run "ci-27e0095").

| Item | atten_8 | atten_drv |
|------|---------|-----------|
| Size | 104.07 x 235.75 um (0.0245 mm2) | 4.91 x 7.45 um |
| Instances in the chain | 3 | 6 |
| DRC (kit rules; antenna and density rules not run) | no violation | no violation |
| LVS (netgen) | 28 devices and 10 ports match | 4 devices and 5 ports match |
| Extracted wiring | 1228 fF and 741 resistors | 7.97 fF, capacitance only |
| Isolated-section step at 2 GHz | 7.89 to 8.14 dB over the corners (limit 7.6 to 8.4) | none |
| Rail error 40 ns after each edge | none | 7.97 % worst, ss_cold (limit 10 %) |

The strap of MS1 measures 0.026 ohm at port a and 0.073 ohm at port b in
the extraction (scripts/strap_resistance.tcl), and
tests/layout/atten_8_strap.test holds port a under 0.05 ohm in every CI run. The
shunt path carries about 1 ohm of wire and contacts. The wiring adds about
67 fF across MS1 and 107 to 137 fF across each half of the stack, which
the compensation capacitor of 18.26 x 18.26 um absorbs. The well junctions
of the isolated p-wells and the deep n-well, which Magic does not extract,
are entered beside every instance (spice/atten_8_wells.spice). Rendered
views are doc/atten_8.png and doc/atten_drv.png.

The 0.5, 1, 2 and 4 dB sections are not drawn, so the core's total area
is not given.

8. Verilog-A model
==================

model/ holds one module for each section type and one for the inductor,
compiled by OpenVAF (`make model`). Each section is a pi of R, L and C
whose elements switch with its state pin. The shunt arms are
g + jwc + jwcs/(1 + jw rs cs) and the bridge is jw cab + 1/(rab + jw lab),
which is the exact form of an ideal T section. The inductor carries its
series loss for a Q of 12 at 2 GHz.

The model bench fits the elements of each section in each state over 1 to
3 GHz from the corner's own simulation of the sections, loaded as in the
chain by their drivers, and compares the model chain with the transistor
chain over the 64 states. The agreement at the five corners is given in
the following table (run "ci-27e0095").

| Corner | 2 GHz (dB) | 1 GHz (dB) | 3 GHz (dB) | Phase at 2 GHz (deg) | Worst section fit (dB) |
|--------|------------|------------|------------|----------------------|------------------------|
| tt      | 0.0205 | 0.0249 | 0.0246 | 0.087 | 0.0033 |
| ss_cold | 0.0199 | 0.0281 | 0.0261 | 0.094 | 0.0034 |
| ss_hot  | 0.0285 | 0.0302 | 0.0397 | 0.249 | 0.0076 |
| ff_hot  | 0.0248 | 0.0250 | 0.0273 | 0.200 | 0.0039 |
| ff_cold | 0.0229 | 0.0211 | 0.0197 | 0.073 | 0.0036 |

The model is small-signal and linear. It holds no compression, no supply
sensitivity and no settling, and its temperature and supply enter only
through the corner at which it was fitted. `make model-record` writes the
model's 64-state sweep from 0.5 to 4 GHz (build/records/model_sweep) and a
Touchstone file for each state (build/touchstone), each marked as the
model's. The extracted netlist of atten_8 differs slightly from one
extraction to the next, which moves the agreement by about 0.002 dB.

9. Application
==============

One attenuator sits in each element channel of a phased-array
transceiver, beside the channel's phase shifter. The array's beam
controller sets the amplitude taper and evens the channel gains through
the six state pins, and the phase shifter's settings need no change with
the attenuator state as long as the added phase (at most 4.2 deg over the
corners) is inside the array's phase budget. The network is passive and
symmetric, so it serves the transmit and the receive path alike.

The ports sit at VSS through Rdc, so they are coupled through capacitors
where the neighbouring stages carry a DC level. The lumped inductors
between the sections are part of the design and are placed beside the
core with the values of spice/atten_top.spice. The state pins are static
CMOS inputs at the VDD level. They can change at any time, and the output
settles within 40 ns. The supply can be shared with baseband logic,
because its ripple reaches the signal only through the switch gates and
the well ties.

10. Limits of the simulation
============================

The following were not simulated, or only in part.

- ngspice has no periodic noise analysis, so no noise figure was
  simulated. A matched passive attenuator's noise figure equals its loss.
- The inductors are lumped models with a Q of 12. No inductor was drawn
  or extracted, and no electromagnetic simulation was run.
- The 0.5, 1, 2 and 4 dB sections stay schematic, with estimated wire
  loads, and the control lines between the drivers and the sections are
  estimates of 20 fF.
- The well diodes of atten_8 are entered beside its extraction, not
  extracted.
- Mismatch was run at tt alone, with 10 fixed-seed samples.
- At four of the seven crossings of section 5.3 the chain misses the RMS
  error row, the added phase row or both.
- No pads, ESD structures or package were included.
- The Verilog-A model was fitted over 1 to 3 GHz, and its figures outside
  that band are extrapolations.
- Magic's resistance extraction of atten_8 is not exactly repeatable.
  Between runs ci-49ed536 and ci-27e0095 of the same circuit the figures
  of section 5 moved by up to 0.008 dB and 0.06 deg.
