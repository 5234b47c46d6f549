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
ripple on that rail gives sidebands more than 54 dB under the carrier.

The main features are listed below.

- 64 states, 0.5 dB LSB, set through a serial interface (SCLK, SDI,
  LE, with SDO for a daisy chain) or latched parallel pins, with
  glitch-free sequencing of every state change
- RMS attenuation error at most 0.46 dB and added phase at most 3.2 deg
  over 1 to 3 GHz at the five corners, and at most 0.45 dB and 4.5 deg
  where the MOS corner and the passives move apart
- Reference-state insertion loss at most 4.5 dB, |S11| and |S22| under
  -12.5 dB in every state
- Input P1dB above +18.6 dBm at 2 GHz
- Supply sideband under -54 dBc for 30 mV of 1 MHz ripple
- Quiescent current of a few nA, settling within 23 ns
- 8 dB section, tracking 16 dB sections and drivers drawn and extracted
  with wire resistance; a Verilog-A model of the chain within 0.04 dB of
  the transistors

2. Block diagram
================

The six bits are cascaded in the order 4, 0.5, 1, 8, 2 and 16 dB, joined
by lumped inductors (L) with a Q of 12. The 0.5 and 1 dB bits are
simplified shunt T sections, the 2, 4 and 8 dB bits are switched T
sections, and the 16 dB bit is two tracking 8 dB sections (8t) driven
together. A tracking section carries an always-on switch in each series
arm and a switched MOS capacitor at each port, so that its step and
phase follow the MOS corner as its own lead and shunt switches do. Each
bit has a two-inverter driver (drv) under it, which turns its state pin
into the complementary pair Vc and Vcn.

    RFIN -+-[4 T]-L-[0.5 sh]-L-[1 sh]-L-[8 T]-L-[2 T]-L-[8t]-L-[8t]-L-+- RFOUT
          Rdc  |        |         |        |       |      \     /          Rdc
             drv(D3)  drv(D0)   drv(D1)  drv(D4) drv(D2)   drv(D5)

The control logic atten_ctrl drives the six state nets D0 to D5 of the
chain. It is synthesised SystemVerilog, placed and routed on the kit's
sky130_fd_sc_hd cells (60 x 60 um).

    SCLK, SDI, LE, PS, P0-P5, RSTN --> [atten_ctrl] --> D0..D5 --> drivers
                                            |
                                           SDO

Rdc is about 20 kohm from each port to VSS, which holds the RF path at 0 V
when the ports are coupled through capacitors. The last inductor, after
the 16 dB bit, tunes out the port capacitance of the 16 dB end and holds
the output match. The inductors (0.4 to 1.0 nH) lie outside the drawn
core.

3. Pins
=======

The pins of the IP (atten_ip) are listed in the following table.

| Pin   | Type   | Function |
|-------|--------|----------|
| RFIN  | RF     | 50 ohm port 1, DC level VSS |
| RFOUT | RF     | 50 ohm port 2, DC level VSS; the network is symmetric |
| SCLK  | input  | serial clock, data taken on the rising edge, at most 25 MHz |
| SDI   | input  | serial data, six bits, D5 first |
| SDO   | output | last bit of the shift register, changed on the falling edge of SCLK |
| LE    | input  | latch enable; its rising and falling edges apply the word |
| PS    | input  | 1 takes the word from the shift register, 0 from P0 to P5 |
| P0-P5 | input  | parallel word, P0 the 0.5 dB bit to P5 the 16 dB bit |
| RSTN  | input  | asynchronous reset, active low, sets state 63 (31.5 dB) |
| VDD   | supply | 1.62 to 1.98 V, logic, drivers and switch gates |
| VSS   | ground | RF and supply ground |

Every logic input is a CMOS input at the VDD level. The chain alone
(atten_top) has static state pins D0 to D5 in place of the interface, and
the RF rows of section 5 are simulated on it.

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
extracted core, run "ci-8e6d4c0", printed by scripts/state_table.tcl from
that run's sparams bench).

| D5..D3 / D2..D0 |   000 |   001 |   010 |   011 |   100 |   101 |   110 |   111 |
|-----------------|-------|-------|-------|-------|-------|-------|-------|-------|
| 000             |  0.00 |  0.42 |  0.88 |  1.26 |  1.99 |  2.43 |  2.89 |  3.29 |
| 001             |  3.98 |  4.39 |  4.85 |  5.23 |  5.98 |  6.41 |  6.87 |  7.26 |
| 010             |  8.02 |  8.47 |  8.94 |  9.35 | 10.00 | 10.46 | 10.93 | 11.35 |
| 011             | 12.02 | 12.45 | 12.93 | 13.33 | 14.00 | 14.44 | 14.92 | 15.32 |
| 100             | 16.21 | 16.65 | 17.15 | 17.55 | 18.22 | 18.67 | 19.16 | 19.57 |
| 101             | 20.19 | 20.63 | 21.12 | 21.52 | 22.21 | 22.65 | 23.14 | 23.54 |
| 110             | 24.26 | 24.72 | 25.20 | 25.61 | 26.25 | 26.71 | 27.19 | 27.60 |
| 111             | 28.26 | 28.70 | 29.18 | 29.59 | 30.25 | 30.70 | 31.17 | 31.58 |

A state change at the pins takes effect through the drivers and the gate
resistors, and the output settles within 0.1 dB of its final level in at
most 22.5 ns (section 5).

4.1 Serial and parallel loading
-------------------------------

A word is applied in two steps. The rising edge of LE registers the new
word B, from the shift register when PS is 1 or from P0 to P5 when PS is
0, and applies A | B, where A is the applied state. That adds every bit
that B sets and removes none. The falling edge of LE applies B. A bit
that changes passes only through states between its two end values, so
the output is never louder than the louder end state. P0 to P5, PS and
the shift register are read at the rising edge of LE alone, so a change
of P or PS while LE is high has no effect.

In serial mode the word is shifted in on SDI, D5 first, with six rising
edges of SCLK while LE is low. SCLK and SDI are ignored while LE is high.
RSTN low sets the applied state, the registered word and the shift
register to 63 (31.5 dB), so the IP powers up in its safe state and
holds it until the first word is latched.

4.2 Daisy chain
---------------

SDO carries the last bit of the shift register and changes on the falling
edge of SCLK, so it can drive the SDI of the next channel, which takes it
on the next rising edge. For N channels, 6 N bits are shifted with the
word of the last channel first, and one LE pulse applies every channel's
word at once.

4.3 Timing
----------

The interface timing is given in the following table. Setup and hold are
required at the pins, taken by static timing of the routed logic at the
slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners,
and rounded up to the values that the flow's constraints hold (run
"ci-cd26ecc", ctrl_flow bench).

| Parameter | Symbol | Min | Max | Unit | Source |
|-----------|--------|-----|-----|------|--------|
| SCLK frequency | f_SCLK | | 25 | MHz | constraint |
| SDI setup to SCLK rising | t_SU,SDI | 2 | | ns | flow, 0.94 ns at the slow corner |
| SDI hold after SCLK rising | t_H,SDI | 2 | | ns | constraint, 0.004 ns needed at the fast corner |
| P0-P5 and PS setup to LE rising | t_SU,P | 3 | | ns | flow, 1.69 ns (PS) at the slow corner |
| P0-P5 and PS hold after LE rising | t_H,P | 2 | | ns | constraint, 0.23 ns needed at the slow corner |
| LE pulse width | t_LE | 50 | | ns | glitch bench, every corner |
| SCLK idle around LE rising | | 40 | | ns | one SCLK period |
| SDO delay after SCLK falling | t_SDO | 0.55 | 2.24 | ns | flow, fast and slow corners, 5 fF |
| RSTN low pulse | | 10 | | ns | five times the 2 ns of the glitch decks |

4.4 State changes
-----------------

The glitch bench loads each word on the parallel pins and applies it with
an LE pulse of 50 ns, at 2 GHz and -10 dBm, with the logic simulated as
the flow's transistor netlist. A second chain on the same state nets is
fed the opposite carrier, so that the carrier's envelope and the
switching transient (video feedthrough) are read apart. The glitch is the
largest one-period envelope during the change above the louder end
state. The same changes with every state pin switched at once on the
chain alone are given beside it (run "ci-cd26ecc").

The figures of each corner are given in the following table. The glitch
is the worst over the five changes, and the settling is counted from the
falling edge of LE.

| Corner | Glitch, worst change (dB) | Glitch, 31 to 32 (dB) | Settling after LE falls (ns) | Switching transient (mV peak) |
|--------|---------------------------|-----------------------|------------------------------|-------------------------------|
| tt      | 0.034 (0 to 63) | 0.007 | 11.4 | 24.3 |
| ss_cold | 0.020 (0 to 63) | 0.007 | 12.9 | 21.9 |
| ss_hot  | 0.013 (0 to 63) | 0.006 | 14.9 | 17.2 |
| ff_hot  | 0.043 (0 to 63) | 0.012 | 11.1 | 27.3 |
| ff_cold | 0.059 (0 to 63) | 0.015 | 9.1  | 33.0 |
| tt, every pin at once | 6.16 (31 to 32) | 6.16 | 16.5 after the pins | 24.7 |

The row limit is 0.5 dB at every corner. The 31 to 32 change loaded over
SCLK (32 shifted in, 31 latched from the parallel pins before it) gave
0.008 dB at tt. Under a planted fault that applies the new word at the
rising edge of LE, the 31 to 32 change read 6.81 dB at tt (make
glitch-fault, run "glitch-fault-364d708"). The switching transient
reaches the output as a baseband pulse of the size in the table and
decays within a few nanoseconds.

.. figure:: glitch.png

   Output envelope in the change from 31 to 32 at tt, sequenced by
   atten_ctrl and with every pin at once (run "ci-cd26ecc").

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
transistors, the 8 dB section, the tracking sections of the 16 dB bit and
the drivers from their extraction (the sections with wire resistance), and
the other sections from their schematics with estimated wire loads (the
view named "extracted core").

5.2 Characteristics over the corners
------------------------------------

The following table gives the least value over the five corners, the
value at tt and the greatest value, for run "ci-8e6d4c0". Band figures
are the worst over 1 to 3 GHz in 100 MHz steps and over the states they
name.

| Parameter | Condition | Min | Typ (tt) | Max | Unit | Limit | View |
|-----------|-----------|-----|----------|-----|------|-------|------|
| Smallest step between adjacent states | 2 GHz | 0.325 (ss_hot) | 0.379 | 0.427 (ff_cold) | dB | at least 0.1 | extracted core |
| Insertion loss, reference state | 1 to 3 GHz | 3.05 (ff_cold) | 3.76 | 4.49 (ss_hot) | dB | at most 6.0 | extracted core |
| RMS attenuation error, 64 states | 1 to 3 GHz | 0.176 (ff_hot) | 0.183 | 0.453 (ff_cold) | dB | at most 0.6 | extracted core |
| Added phase, any state to state 0 | 1 to 3 GHz | 1.28 (ff_cold) | 1.53 | 3.19 (ss_cold) | deg | within 6.0 | extracted core |
| Worst \|S11\| | all states, 1 to 3 GHz | -13.90 (ff_hot) | -13.65 | -12.84 (ff_cold) | dB | under -10 | extracted core |
| Worst \|S22\| | all states, 1 to 3 GHz | -14.68 (ff_cold) | -13.46 | -12.51 (ss_hot) | dB | under -10 | extracted core |
| Input P1dB | reference state, 2 GHz | 18.65 (ff_hot) | 19.89 | 20.20 (ss_hot) | dBm | at least +5 (+8 stretch) | extracted core |
| Supply sideband, S21 estimate | state 32, 2 GHz, 30 mV at 1 MHz | -71.22 (ff_cold) | -62.15 | -54.50 (ss_hot) | dBc | at most -50 | extracted core |
| Settling to 0.1 dB | worst state change | 11.0 (ff_cold) | 15.5 | 22.5 (ss_cold) | ns | at most 40 (stretch) | extracted core |
| Model against transistors | 64 states, 2 GHz | 0.0238 (ss_cold) | 0.0277 | 0.0333 (ff_hot) | dB | at most 0.2 | model |

The supply sideband is set by the always-on balance switches of the
16 dB bit, whose gates sit on VDD through their resistors and follow its
ripple.

The figures below are taken at tt alone.

| Parameter | Condition | Value | Unit | Limit | View |
|-----------|-----------|-------|------|-------|------|
| RMS attenuation error, mismatch | 10 fixed-seed samples, worst sample | 0.246 | dB | at most 0.6 | extracted core |
| Sideband transient against the estimate | two-copy transient, 16 dB state | 0.83 | dB | within 3 | extracted core |
| Sideband transient floor | the same run without ripple | -91.9 | dBc | none | extracted core |
| Quiescent current | atten_ip, 1.8 V, 27 C, from a transient after RSTN is released, states 63 and 0 (run "ci-cd26ecc") | 0.0044 | uA | at most 1 | extracted core, atten_ctrl as transistors |

Ten fixed-seed mismatch samples at ss_cold gave 0.455 dB at worst (run
"mismatch-b35a884", same circuit, outside CI). The model row is the model
bench's (section 8). The P1dB sweep may read 0.3 to 0.5 dB high, because the wells
self-bias slowly at high drive (doc/failures.rst section 6).

5.3 Crossings of the ranges
---------------------------

The corners of section 5.1 hold the passives with the process. The
crossings below set them against the transistors. The first three are
judged in CI (signoff/crossings.toml), and the other four were run
outside CI on the same circuit (sparams bench of
signoff/records/crossings_more.toml, run "crossings-b35a884").

| Corner | MOS, VDD, temperature, passives | RMS error (dB) | Added phase (deg) | Insertion loss (dB) | Worst S11, S22 (dB) | Run |
|--------|---------------------------------|----------------|-------------------|---------------------|---------------------|-----|
| ss_hot_plow | ss, 1.62 V, 85 C, low | 0.340 | 3.22 | 4.40 | -13.50, -12.68 | ci-8e6d4c0 |
| ff_cold_phigh | ff, 1.98 V, -40 C, high | 0.449 | 4.47 | 3.07 | -13.79, -14.48 | ci-8e6d4c0 |
| ff_hot_lowv | ff, 1.62 V, 85 C, low | 0.223 | 1.66 | 3.76 | -14.13, -13.93 | ci-8e6d4c0 |
| ss_cold_plow | ss, 1.62 V, -40 C, low | 0.265 | 2.43 | 3.93 | -12.79, -12.86 | crossings-b35a884 |
| ff_hot_phigh | ff, 1.98 V, 85 C, high | 0.335 | 4.03 | 3.67 | -14.75, -14.10 | crossings-b35a884 |
| ff_cold_lowv | ff, 1.62 V, -40 C, low | 0.409 | 1.13 | 3.15 | -13.03, -14.46 | crossings-b35a884 |
| ss_hot_highv_plow | ss, 1.98 V, 85 C, low | 0.251 | 2.88 | 4.16 | -13.17, -12.83 | crossings-b35a884 |

The step of a plain switched T section follows its switches' on
resistance, which does not track the passives, and the lag of its Cc
scales with R1 times Cc while the lead it cancels does not. The 16 dB bit,
which set these errors, is built from tracking sections whose balance
switches and port capacitors are of the same kind as the terms they
cancel, so every crossing meets its rows.

6. Typical performance curves
=============================

The curves below come from the sparams bench of run "ci-cd26ecc" on the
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

The 8 dB section (atten_8), the tracking section that makes both halves
of the 16 dB bit (atten_8t) and the driver (atten_drv) are drawn by the
Magic Tcl scripts in layout/. They are signed off in
signoff/atten_core.toml, and every bench of the chain simulates their
extraction. The figures are given in the following table (run
"ci-8e6d4c0").

| Item | atten_8 | atten_8t | atten_drv |
|------|---------|----------|-----------|
| Size | 104.07 x 235.75 um (0.0245 mm2) | 94.06 x 233.89 um (0.0220 mm2) | 4.91 x 7.45 um |
| Instances in the chain | 1 | 2 | 6 |
| DRC (kit rules; antenna and density rules not run) | no violation | no violation | no violation |
| LVS (netgen) | 28 devices and 10 ports match | 43 devices and 13 ports match | 4 devices and 5 ports match |
| Extracted wiring | 1228 fF and 741 resistors | 1886 fF and 2247 resistors | 7.97 fF, capacitance only |
| Function alone at 2 GHz | step 7.90 to 8.14 dB over the corners (limit 7.6 to 8.4) | pair with its link 16.15 to 16.40 dB (limit 15.6 to 16.8) | none |
| Rail error 40 ns after each edge | none | none | 0.63 % worst, ss_cold (limit 10 %) |

In atten_8t, MS1 sits between the a and b spines in the port row with
the port capacitors MCA and MCB and their switches beside it, the R1 rows
and the balance switches under it, and the shunt stack beside the balance
switches. Its drawn wiring adds 0.28 dB of reference loss and -0.10 deg
of added phase at tt to the schematic (doc/section_terms.rst section 11).

The strap of atten_8's MS1 measures 0.026 ohm at port a and 0.073 ohm at
port b in the extraction (scripts/strap_resistance.tcl), and
tests/layout/atten_8_strap.test holds port a under 0.05 ohm in every CI
run. Its wiring adds about 67 fF across MS1 and 107 to 137 fF across each
half of the stack, which the compensation capacitor of 18.26 x 18.26 um
absorbs. The well junctions of the isolated p-wells and the deep n-wells,
which Magic extracts only as linear capacitance, are entered beside every
instance (spice/atten_8_wells.spice and atten_8t_wells.spice), so the
well loading is counted twice (signoff/pending row W2). Rendered views
are doc/atten_8.png, doc/atten_8t.png and doc/atten_drv.png.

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
the following table (run "ci-8e6d4c0").

| Corner | 2 GHz (dB) | 1 GHz (dB) | 3 GHz (dB) | Phase at 2 GHz (deg) | Worst section fit (dB) |
|--------|------------|------------|------------|----------------------|------------------------|
| tt      | 0.0277 | 0.0332 | 0.0255 | 0.151 | 0.0033 |
| ss_cold | 0.0238 | 0.0347 | 0.0230 | 0.117 | 0.0034 |
| ss_hot  | 0.0283 | 0.0384 | 0.0309 | 0.235 | 0.0076 |
| ff_hot  | 0.0333 | 0.0342 | 0.0293 | 0.184 | 0.0039 |
| ff_cold | 0.0304 | 0.0276 | 0.0250 | 0.099 | 0.0036 |

The model is small-signal and linear. It holds no compression, no supply
sensitivity and no settling, and its temperature and supply enter only
through the corner at which it was fitted. `make model-record` writes the
model's 64-state sweep from 0.5 to 4 GHz (build/records/model_sweep) and a
Touchstone file for each state (build/touchstone), each marked as the
model's. The extracted netlist of atten_8 differs slightly from one
extraction to the next, which moved the agreement by about 0.002 dB
between two earlier runs.

9. Application
==============

One attenuator sits in each element channel of a phased-array
transceiver, beside the channel's phase shifter. The array's beam
controller sets the amplitude taper and evens the channel gains through
the control interface, and the phase shifter's settings need no change with
the attenuator state as long as the added phase (at most 3.2 deg over the
corners and 4.5 deg at the crossings) is inside the array's phase budget. The network is passive and
symmetric, so it serves the transmit and the receive path alike.

The ports sit at VSS through Rdc, so they are coupled through capacitors
where the neighbouring stages carry a DC level. The lumped inductors
between the sections are part of the design and are placed beside the
core with the values of spice/atten_top.spice. The beam controller loads
the channels over one serial line, the channels' SDO and SDI chained, and
one LE pulse applies every channel's word at once. Where a controller
drives P0 to P5 in parallel, it must set them at least 3 ns before LE
rises and hold them 2 ns after (section 4.3), so P and LE take two port
writes. Written in one, the rising edge of LE takes the level that P held
before the write, and the previous word is applied. The supply can be
shared with baseband logic, because its ripple reaches the signal only
through the switch gates and the well ties.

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
- The well diodes of atten_8 and atten_8t are entered beside their
  extraction, on top of the linear well capacitance that Magic extracts,
  so the well loading is counted twice (about 0.3 dB of the 16 dB pair's
  loss at tt).
- Mismatch was run in CI at tt alone, with 10 fixed-seed samples, and
  once at ss_cold outside CI.
- The supply sideband estimate at ss_hot has 4.5 dB of margin, set by
  the balance switches' gates on VDD.
- No pads, ESD structures or package were included.
- atten_ctrl is simulated from the routed gate netlist as the kit's cell
  transistors, without the wiring parasitics of its layout, and its
  layout is checked by the flow's own DRC and antenna checks, not by
  signoff's. Its wires to the drivers are not modelled. The kit's SPICE
  views of its cells give no junction areas, so the logic is simulated
  without drain and source junctions (signoff/pending row J1).
- The glitch was simulated at 2 GHz and -10 dBm, for the changes 63 to
  0, 0 to 63, 63 to 31, 31 to 32 and 32 to 31, with LE pulses of 50 ns.
- The Verilog-A model was fitted over 1 to 3 GHz, and its figures outside
  that band are extrapolations.
- Magic's resistance extraction is not exactly repeatable. Between runs
  ci-49ed536 and ci-27e0095 of the same circuit the figures of section 5
  moved by up to 0.008 dB and 0.06 deg.
