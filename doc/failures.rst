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

At ss_cold the fixed sweep of the first p1db bench stopped with "Timestep
too small" on the body node of MS1 in the 2 dB section at +24 dBm, so
input_p1db had no figure there (attempts 1 and 2: gear over the whole
sweep, which had not finished after ten CPU-minutes, and a tone rising
over 2 ns, which stopped at 3.8 ns on the 8 dB section's MS1 body).
Trapezoidal steps still stop near +16 dBm there.

The bench is now one gear transient in which the level steps up between
windows through a B-source envelope behind 50 ohm. Each level runs in
5 ns windows until the output changes by less than 0.005 dB between two
windows (at most 60 windows), the post script checks that the last two
windows of every level agree within p1db_settle_db = 0.01 dB, and the
sweep stops at the first level compressed by 1 dB or more (at most 18
levels). On the first drawn atten_8 it gave 20.81 to 22.01 dBm over the
five corners, and a halved step moved the tt figure by 0.01 dB.

7. Cost and floor of the confirming sideband transient
======================================================

The first bench ran one copy of the chain at a 1/64 carrier-period step
with gear and reltol = 1e-5 for 46 CPU-minutes, and gave -61.9 dBc with
ripple and -61.4 dBc without, against the S21 estimate of -71.0 dBc
(attempt 1). Most of that floor was the body current of section 8: with
the p-well diodes entered as they now are, the same single-copy deck
gives a floor near -167 dBc.

The bench now holds two copies of the chain, one on the rippled supply and
one on a clean supply, each with its own 50 ohm source and load, and takes
the sideband from the difference of their outputs over one ripple period
after 100 ns. The floor is the same correlation at two and three times the
ripple frequency from the carrier. The step is fixed at 1/32 of a carrier
period with gear, reltol = 1e-3 and trtol = 1e4. On the schematic chain it
read 1.98 dB under the estimate in 1.5 CPU-minutes, against 2.05 dB for
the same deck at the tight settings (gear, reltol = 1e-5, 1/64 step,
5.7 CPU-minutes), and at a tenth of the ripple the sideband fell by
exactly 20.0 dB (attempt 2).

With the drawn atten_8 the transient read 4.21 dB under the estimate
(attempt 3). The estimate is quasi-static, while each deep n-well followed
the 1 MHz ripple only through its tie of about 195 kohm. With the ties at
about 25 kohm the transient agrees with the estimate within 0.12 dB
(-77.49 against -77.62 dBc, floor -116.9 dBc, extracted atten_8, tt), and
the sheets and the layout now carry that value.

8. Settling of state 31 depends on the integration
==================================================

With trapezoidal integration the settle bench showed a 250 MHz, 0.3 dB
ripple on the envelope in state 31 at ss_hot, and with gear a 0.13 dB
plateau about 24 ns after the 32 to 31 edge, which gave 36 ns at tt. The
figure moved by 10 to 15 ns with the integration method, and a halved step
could not decide the 32 to 31 case at tt.

The cause is numerical. The kit's pw2dn diode divides its series
resistance (900e-12) by the area, which the sheets give in um2, so about
1e-12 ohm is left and the solver's rounding error flows as real current
into every body node. On one diode (area 788, 0.1 V reverse) the anode
carried -1.526e-5 A, exactly 2^-16, while the cathode carried 1.7 pA. The
stray current acted as 0.1 to 0.2 mS on each body, more than RB's 47 uS,
so bodies held or ran away (the MS1 body of the 4 dB section reached
-6.2 V with gear at 12.5 ps) and the envelope jittered by 0.1 to 0.2 dB.

Every pw2dn diode is now entered with area 1e-6 and its drawn area moved
into the perimeter at 0.895 um per um2, which keeps the capacitance within
1% from 1.62 to 1.98 V of reverse bias (about 5% off at -40 and 85 C). A
static 50 mV offset on any body, stack middle or deep n-well in state 31
moves |S21| by at most 0.005 dB, so the kicks that remain are harmless.
With the change, settle_ns is the same with the halved step (6.25 ps) at
all five corners, trapezoidal integration gives the same figure within
0.5 ns at ss_hot, and the 31 to 32 change sets the figure at every corner
(settle bench, schematic, before the drawn atten_8 entered the chain). RB,
RM, RDNW and RG were left as they were, because shorter time constants
bought nothing and RDNW keeps supply ripple off the bodies.

9. Crossings of the ranges: RMS error and added phase
=====================================================

At the crossings the first cut missed rows (sparams bench, schematic, one
run per corner). ss_hot_plow (ss, 1.62 V, 85 C, res and cap low) gave an
RMS error of 0.796 dB at 3 GHz, with the 16 dB bit 0.73 dB and the 8 dB
bit 0.37 dB short. ff_cold_phigh (ff, 1.98 V, -40 C, res and cap high)
gave 6.92 degrees of added phase, and ff_hot_lowv 0.540 dB.

The cause is the switch share of the switched T sections. Their step
error follows the on resistance of MS1 and MS2 (556 to 1217 ohm um over
the corners), which does not scale with the resistors, so the 16 dB bit
moves by 0.65 dB between ss_hot_plow and ff_cold_phigh at 1 GHz and by
1.0 dB at 3 GHz. The added phase of the 8 dB sections is set by CC
against the off capacitance of the shunt stack. The lag of CC scales with
R1 times CC, which spans 0.74 to 1.30 times its typical value when res
and cap move together, while the lead it cancels does not, so the 16 dB
bit spans +3.4 to -3.1 degrees at 3 GHz between the two crossings.

The three attempts below were run on the schematic, before the drawn atten_8
entered the chain; section 12 gives the figures on the extracted core.

Attempt 1. Every section's R1, R2 and CC was re-centred over the five
corners and the three crossings at once, from a linear model of all 64
states at every corner fitted to one perturbation run per element. The
result, simulated, is 0.658 dB at ss_hot_plow and 6.55 degrees at
ff_cold_phigh, with the five corners held (worst 0.559 dB at ff_cold).
The 0.5, 1, 2 and 4 dB sections were kept at these values. A model with
no margin kept at the five corners reached 0.61 dB and 6.0 degrees at
best.

Attempt 2. MS2 of atten_8 was narrowed from 640 to 260 um, with R2
re-centred for its on resistance, to cut the off capacitance that CC
cancels. The added phase at the crossings fell to 5.56 and 4.59 degrees,
but the 16 dB bit's step then spans 1.2 dB between the crossings at
1 GHz, and the RMS error rose to 0.793 dB at ss_hot_plow and 0.600 dB at
ff_cold.

Attempt 3. MS2 of atten_8 was widened to 960 and 1280 um, and MS1 to
600 um, to cut the switch share. At 1 GHz the 16 dB bit's span between
the crossings fell from 0.67 to 0.57 dB (MS2 at 960 um), but at 3 GHz it
stayed at 0.96 to 0.99 dB, because the larger off capacitance raises the
loss of the reference state at 3 GHz. With 1280 um and the inductors
unchanged the RMS error at ss_hot_plow rose to 1.25 dB. Gate resistors
2.7 times longer moved no figure by more than 0.02 dB.

The three attempts show the trade of on resistance against off
capacitance in nfet_01v8: a narrower stack helps the phase and hurts the
step, a wider one the reverse, and re-centring alone leaves both rows at
their limits. rms_error at ss_hot_plow and added_phase at ff_cold_phigh
therefore stand in signoff/pending with these figures.

10. Drawing atten_8
===================

The first runs of layout/atten_8.tcl met these failures:

- Every device landed on one spot, because `units microns` makes
  `box values` return microns while the script took them as internal
  units. The script no longer sets the units.
- Magic's DRC found via1 at the ends of the source and drain strips
  inside the 0.085 um met1 overlap, clashing contact arrays where tap
  strips overlapped at ring corners (licon.2), a vss via stack 0.2 um wide
  and R1 pads too close to the RF band (met3.3d). The vias now stop 0.1 um
  short with 0.26 um of met1, the strips abut, the stack is 0.3 um wide
  and the rows sit 0.1 um lower.
- LVS split y from RM, because the column positions used the turned
  RB1's long half-width. RM now sits on the y spine.
- The extraction held 11,531 resistors on vss, up to 8.6e14 ohm, because
  Magic extracts the substrate under the resistors' guard rings as a
  4.4 kohm per square sheet. The resistors are drawn without guard rings,
  and the gap between them was widened to 2 um to clear poly.9 and
  capm.11.
- The res_high_po generator accepts a dummy option but draws nothing, so
  the resistor rows have no dummy poly ends.
- Two extractions of the same geometry gave 692 and 1494 vss resistors,
  because generated cell names take random suffixes. Bench CPU time moves
  with it.

11. Cost of the extracted chain
===============================

With the extracted atten_8 (3468 resistors on 474 nodes, each wide plate
extracted as a nearly complete mesh between its contacts) in the chain, a
12 ns settle transient took 36 s against 0.9 s on the schematic, and the
states bench 151 s against 11 s. Matrix factoring took two thirds of the
time. KLU cut the transient to 11.6 s, and every configuration now sets
it; its S-parameters agree with the default solver to the fourth digit
once the body diodes of section 8 are entered as they now are.

12. Pads on the extracted atten_8
=================================

With the drawn atten_8 in the chain, the extraction added about 0.5 ohm
to MS1's path, 2.7 ohm of contact resistance at each resistor terminal,
and wiring capacitance across the switches (110 fF across MS1 and 175 to
212 fF across each half of the stack in the first drawing). At tt the
8 dB bit fell 0.28 dB and the 16 dB bit 0.71 dB short at 2 GHz, the 16 dB
bit led the reference state by 10.8 degrees, and the chain gave 0.85 dB
of RMS error and 17.4 degrees (sparams bench, extracted atten_8).

The strapping was redrawn with the generator's finger metal and short
stacks under the combs, which left 67 fF across MS1 and 107 and 137 fF
across the stack halves. The finger strips of opposite terminals sit
0.48 um apart along 8 fingers of 50 and 80 um, so about 58 fF and 93 fF
of that is the generator's own strips. Every section's R1, R2 and CC was
then re-centred on the extraction from the linear model of section 9, in
two steps, with the five corners held first and the crossings second.
CC of atten_8 grew to 18.26 um square. The five corners then give at most
0.477 dB and 4.79 degrees (ss_cold), while the crossings give 0.831 dB
and 8.02 degrees at ss_hot_plow and 0.912 dB and 9.25 degrees at
ff_cold_phigh (run "centre-extracted").

13. KLU noise in the sideband estimate
======================================

The first whole run with KLU everywhere (run "ci-1b6dea5") failed
supply_sideband_transient with 6.66 dB: the transient read -77.47 dBc,
but the S21 estimate read -70.81 dBc, and the sideband bench gave -62.2 to
-78.0 dBc over the corners. The three S21 of the estimate differ by about
1e-4, and with the extracted chain KLU's S21 carried noise of that size
(at tt the middle point's phase lay 0.035 and 0.1 degrees off the line
through the outer two). Tighter operating-point tolerances did not help,
and ff_cold's operating point then failed, nor did a larger pivot
threshold, and `option sparse` in .control does not change the solver
once the circuit is loaded. The sideband and sideband_tran decks now set
`.options sparse`, which gives monotonic S21 at every corner (-75.97 to
-78.27 dBc) and a transient within 0.16 dB of the estimate (run
"ci-49ed536"), at about twice the transient's CPU time. Section 26 later
moved each copy's transient back to KLU in a run of its own, with the
estimate still on the sparse solver.

14. Further crossings
=====================

`make crossings-record` ran states and sparams at four more crossings on
the chain with the extracted core (tree of run "ci-49ed536"). Every
smallest step is at least 0.34 dB. The other figures are listed below.

| Corner | RMS error (dB) | Added phase (deg) | Worst S11, S22 (dB) |
|--------|----------------|-------------------|---------------------|
| ss_cold_plow (ss, 1.62 V, -40 C, low) | 0.348 | 5.67 | -11.96, -12.03 |
| ff_hot_phigh (ff, 1.98 V, 85 C, high) | 0.499 | 7.00 | -13.79, -12.05 |
| ff_cold_lowv (ff, 1.62 V, -40 C, low) | 0.341 | 1.83 | -11.94, -12.94 |
| ss_hot_highv_plow (ss, 1.98 V, 85 C, low) | 0.607 | 7.25 | -12.35, -11.96 |

ff_hot_phigh misses added_phase and ss_hot_highv_plow misses both rows,
for the causes of sections 9 and 12 (passives against transistors), and
both stand in signoff/pending.

15. Bridge fit of the 8 dB section
==================================

The first fit of the lumped model missed atten_8's attenuating state by
0.014 dB in its own 50 ohm fixture, ten times the other sections' error.
Its bridge came out at 0.199 pF against a search that ended at 0.2 pF
(twice the bridge susceptance over w), so the best value lay outside the
range. The series branch (R1 squared times Cc, about 0.39 nH) takes back
part of the bridge's susceptance, so the bridge capacitance can exceed
the susceptance that is seen. The search now runs to ten times |Y|/w with
401 points, and the worst section fit is 0.003 dB at tt (atten_4) and
0.008 dB over the five corners.

16. Section errors that track the process
=========================================

The split of doc/section_terms.rst (run "terms-aefd2f6", extracted) showed
that the crossing rows are set by the 16 dB and 8 dB bits, and that in
atten_8 two terms do not track each other. The step follows the on
resistance of MS2A and MS2B in the shunt arm against R2, and the phase
follows the lead through MS1's off capacitance against the lag of R1 times
CC, a MOS capacitance against a MIM and a poly resistor. The attempts
below change what each error is made of, on atten_8 alone.

Each attempt was run at the five corners and seven crossings (run
"variants-ca44588", schematic with the wiring of the drawn cell before the
change added as lumped parts, 1.9 ohm in series with MS1, 66.7 fF across
it and 3.10 ohm in the shunt arm). The netlist writer of those runs was
removed once attempt 8 became the sheet xschem/atten_8t.sch, and the other
variants stand only as this record. The variants
keep the sizes they were tried with and are not re-centred, so their
spreads (largest minus smallest over the 12 cases) compare and their
centre values do not.

| Variant | Step spread 1/2/3 GHz (dB) | Phase spread 1/2/3 GHz (deg) | Reference loss, worst at 2 GHz (dB) | Match, worst at 3 GHz (dB) |
|---------|----------------------------|------------------------------|--------------------------------------|----------------------------|
| Cell before the change | 0.420 / 0.545 / 0.737 | 1.90 / 3.61 / 5.01 | 0.545 | -16.69 |
| Attempt 4, balanced series switches | 0.394 / 0.417 / 0.511 | 2.67 / 5.12 / 7.18 | 0.599 | -15.17 |
| Attempt 5, MIM bridge across MS1 | 0.417 / 0.531 / 0.702 | 1.36 / 2.52 / 3.34 | 0.545 | -15.53 |
| Attempt 6, MOS capacitance across R2 | 0.420 / 0.552 / 0.756 | 2.01 / 3.82 / 5.30 | 0.569 | -16.41 |
| Attempt 7, switched MOS capacitance at the ports | 0.788 / 0.761 / 0.723 | 0.40 / 0.74 / 0.99 | 0.863 | -14.38 |
| Attempt 8, attempts 4 and 7 together (the sheet) | 0.197 / 0.226 / 0.267 | 0.18 / 0.41 / 0.69 | 0.931 | -12.54 |

Attempt 4. An always-on nfet_01v8 of 150 um (MS3A, MS3B, gate to vdd
through 20.56 um of high-po) was placed in each R1 arm, R1 shortened to
0.80 um. The series arms then carry switch resistance as the shunt arm
does, and the step spread at 3 GHz fell from 0.74 to 0.51 dB. The phase
spread grew, because the added resistance raises the lag of R1 times CC,
which still does not track the lead.

Attempt 5. A MIM bridge of 7 um (about 100 fF) across MS1 cut the phase
spread to 3.34 degrees at 3 GHz, since part of the lead then comes from a
capacitance that moves with CC. It costs 1.2 dB of match at 3 GHz, and a
larger bridge that also brings the spread near the aim breaks the -16 dB
match of the review. The step spread is unchanged.

Attempt 6. An off nfet of 100 um across R2 (gate to vcn) adds a MOS lag
beside CC. Its share is small against MS1's lead and moved the phase
spread by less than 0.3 degrees.

Attempt 7. At each port, an always-off nfet of 525 um (MCA, MCB, gate to
vss through 20.56 um) is used as a capacitor and switched to ground by
MPA, MPB (100 um, gate to vc) in the attenuating state. Its lag, about w
times Z0 times the MOS capacitance, moves with the lead through MS1 over
the corners, so the phase spread fell to 0.99 degrees at 3 GHz. MS1 was
narrowed to 160 um and the stack to 240 um so that less lead needs
cancelling. The narrower shunt stack raises the step spread, and MPA and
MCA in series add off capacitance at the ports in the reference state.

Attempt 8. Attempts 4 and 7 together pair the step's switch share with
switch resistance in the series arms and the phase lead with a MOS lag.
Both spreads fall to about a third of the cell before the change (0.27 dB
and 0.69 degrees at 3 GHz). The costs are 0.39 dB more reference loss and
a match near -12.5 dB at 3 GHz (ss_hot, attenuating state), short of the
-16 dB of the review. Input P1dB of the chain with this sheet was 18.6 dBm
at tt (p1db bench, schematic), the S21 estimate of the supply sideband
-62.5 dBc at tt and the settling 15.5 ns at tt (schematic). This structure
was drawn and tried in the chain (attempt 9, section 20).
17. Balance switches in the 4 dB and 2 dB sections
==================================================

With attempt 9 (section 20) both sheets returned to their form before the
change. The sizing below is kept as a record. atten_4 and atten_2 were given the structure of atten_8: always-on
series switches MS3A and MS3B between each R1 arm and m, and an off
nfet_01v8 at each port (MCA, MCB) grounded by MPA and MPB in the
attenuating state. Both sections were sized on the schematic with
`make section-terms` over the 12 cases. The results before and after
are compared in the following table (spreads are the maximum minus the
minimum over the cases at 1, 2 and 3 GHz, and the worst match covers both
states and the three bands).

| Figure | atten_4 before | atten_4 after | atten_2 before | atten_2 after |
|--------|----------------|---------------|----------------|---------------|
| Step spread (dB) | 0.247, 0.257, 0.274 | 0.151, 0.146, 0.139 | 0.160, 0.162, 0.167 | 0.135, 0.131, 0.128 |
| Phase spread (deg) | 0.48, 0.95, 1.40 | 0.42, 0.81, 1.21 | 0.20, 0.40, 0.60 | 0.27, 0.47, 0.69 |
| Mean phase at 3 GHz (deg) | +0.74 | -0.13 | +0.22 | -0.03 |
| Step at 2 GHz, tt (dB) | 4.003 | 3.998 | 2.007 | 1.995 |
| Reference loss at 2 GHz, tt (dB) | 0.307 | 0.427 | 0.280 | 0.384 |
| Worst S11, S22 (dB) | -18.77 | -13.42 | -19.17 | -13.93 |

Neither section reaches the -16 dB of match at 3 GHz asked of atten_8,
and both lose more than 0.1 dB above the sheets before the change in the
reference state. The points below give the causes.

1. The step balance needs wide switches. With R1 of 11 ohm (4 dB) and
   6.5 ohm (2 dB), the series arms must carry about 1.8 and 1.5 ohm of
   switch resistance to cancel the swing of MS1's on resistance and of the
   stack, which is 500 to 600 um per switch. A narrower MS3 over-corrects
   (160 um gave a step spread of 0.67 dB in atten_4).

2. At that width the junctions and channel of MS3A and MS3B load na, m
   and nb through their pocket b3, whose diode to the deep n-well is large.
   Together with the deep n-well diode DDNW, whose area grows with the
   devices, this adds about 180 fF at the ports in the reference state and
   sets the worst match at the reference state, 3 GHz. DDNW alone moved the
   match of atten_4 by 1.5 dB at ss_hot between its old and its grown
   area.

3. The gates of MS3A and MS3B follow the signal and dissipate in their
   20.56 um gate resistors. That costs about 0.04 dB of reference loss at
   1 GHz for any width above a few tens of microns.

4. The sizes chosen (MS3 380 um in atten_4 and 450 um in atten_2) are a
   compromise that cuts the step spread of atten_4 by 40 to 50% and holds the
   reference loss near 0.1 dB over the present sheet. The phase spread
   of atten_2 grew, because its spread is set by the passive corner (R1,
   R2 and the MIM), which MOS compensation cannot follow.

5. MPA and MPB sit off in the reference state with most of the port
   swing across them. The chain with the three new sheets still gave an
   input P1dB of 18.6 dBm at tt (p1db bench, schematic), because the
   gates of MPA and MPB follow part of the swing through their gate
   resistors.

18. Outer switch strips fed at one point in the extraction
==========================================================

The extracted atten_8 gave a step of 13.5 to 14.6 dB, because the outer
source and drain strips of MS3A, MS3B, MS2A and MS2B reached their nets
through 66 to 180 ohm. The top row, drawn with the same procedures, stayed
under 5 ohm. The cause lies in how Magic's resistance extraction treats a
strip with a gate on one side only. The strip is read back from GDS with
a separate contact per licon cut, and the device terminal is placed on
the gate edge at the finger's centre. When the nearest cut lies farther
from that point along the finger (0.085 um, the middle of a gap) than
across it (0.08 um to the gate), the strip is taken to carry the current
lengthwise, and the whole finger's current enters at that point. Inner
strips, with a gate on both sides, are always taken across. A finger has
a cut on its centre line when its cut count is odd, which held for MS1,
MCA, MCB, MPA and MPB (117, 193 and 147 cuts) and not for MS3 (220) or
MS2 (176).

The layout script now sets the diffusion contact coverage of every switch
so that each finger has an odd number of cuts, which drops one cut from
each strip of MS3 and MS2. Every switch terminal on na, nb, m, x and y is
then within 5 ohm of the other switch terminals on its net. The extracted
step was 9.37 dB at tt,
so R1 was shortened to 0.52 um and R2 lengthened to 1.4 um, which gives
8.00 dB at tt and 7.95 to 8.10 dB over the five corners. R1 stays off the
0.5 um minimum, where the kit's generator leaves a 0.01 um sliver of
xhrpoly that fails P+ poly.1a.

19. KLU on the redrawn atten_8
==============================

This section concerns the drawn cell of attempt 9. With the cell before the
change, KLU converges as before and the configurations run on it again.

With the redrawn atten_8 one sparams run of the chain took 360 to 800 s
against 42 s before. Every operating point needed about 1900 Newton
iterations and dynamic gmin stepping, and the terms_wiring deck failed its
operating point outright. The extracted cell's wire resistors span 1e-3 to
1e8 ohm, and KLU's pivot threshold lets that matrix lose enough accuracy
to stall Newton. Raising the threshold was no cure (pivrel 1e-2 converged
the chain but not terms_wiring, 0.1 failed terms_wiring, 0.5 and 1.0 took
3300 and 27000 iterations). The sparse solver converges the same chain in
about 36 iterations, with S-parameters within 1e-10 of KLU's at pivrel
1e-2, so a cell of that kind must run on the sparse solver.

20. Attempt 9, the structure of attempt 8 drawn
===============================================

The sheet of attempt 8 was drawn (layout/atten_8.tcl at commit 4169780,
75.0 x 315.8 um), passed DRC, LVS and section_function, and was run alone
(`make section-terms CELL=8`, run "terms-018adf7", extracted) and in the
chain (`make centre-baseline`, run "centre-018adf7", extracted atten_8 with
the other sections on their schematics, the 4 and 2 dB sections of
section 17). The tracking held, and the cell lost in loss and in phase
offset. The figures are compared in the following table with the cell
before the change (run "terms-1c94606", extracted, and run "ci-27e0095"
for the chain).

| Figure | Cell before the change | Attempt 9 |
|--------|------------------------|-----------|
| atten_8 step spread at 3 GHz, 12 cases | 0.81 dB | 0.26 dB |
| atten_8 phase spread at 3 GHz, 12 cases | 5.77 deg | 2.04 deg |
| atten_8 added phase at 3 GHz, tt | -0.28 deg | +5.67 deg |
| atten_8 reference loss at 2 GHz, tt | 0.58 dB | 1.18 dB |
| atten_8 worst \|S11\| at 3 GHz, tt | -14.36 dB | -11.09 dB (reference state) |
| Chain insertion loss, worst of five corners | 3.79 dB | 6.81 dB at ss_hot (limit 6.0) |
| Chain added phase, worst of five corners | 4.73 deg | 18.2 deg at ff_hot (limit 6.0) |
| Chain RMS error, worst of five corners | 0.485 dB | 0.322 dB |
| Chain worst \|S22\|, five corners | -10.98 dB | -8.96 dB at ss_cold |

The drawing adds about 0.48 dB of reference loss to the schematic's
0.70 dB at 2 GHz. With the extracted capacitances removed from the cell
the loss was 0.95 dB, and with the wire resistance removed it was
0.84 dB, so both share in it. The same wiring delays the reference state
more than the attenuating one and turns the section's added phase from
-3.96 degrees on the schematic to +5.67 degrees, which the chain carries
as +5.75 degrees on the 8 dB bit and +9.92 degrees on the 16 dB bit at
3 GHz, tt.

Sizes were tried on the extraction at tt and ss_hot. MS1 of 240 and 320 um
gave 1.01 and 0.92 dB of reference loss, with added phase of +6.86 and
+8.20 degrees. A CC of 12 um brought the phase to +1.6 degrees, and 14 um
would centre it, but its lag is R times CC again, which the structure was
meant to leave. Inductors of 1.2 nH (link) and 1.0 nH (the others around
the 8 dB sections) took 0.47 dB off the chain's loss at ss_hot. Together
these reach about 5.8 dB at ss_hot, with no margin, and need a new drawing
of the port row and the CC. The cell before the change was therefore
kept, with the sheets of the 4 and 2 dB sections before the change, and
the crossing rows stay in signoff/pending with their figures. A drawing
that meets insertion loss needs less metal on ports a and b (the spines
down to the R1 rows) and a wider MS1 with a matching MOS capacitance at
the ports.

21. Attempt 10, centring over the 12 cases
==========================================

With the cell before the change and the output inductor, every pad, Cc
and inductor of the chain (16 knobs of scripts/centre.knobs) was centred
on the linear model over the five corners and the seven crossings
together, every knob within five steps of its value (`make
centre-baseline` and `make centre`, run "centre-5813afd", extracted
atten_8). The verify runs on the full grid gave the following figures.

| Case | RMS error before (dB) | RMS error centred (dB) | Added phase before (deg) | Added phase centred (deg) |
|------|-----------------------|------------------------|--------------------------|---------------------------|
| ff_cold_phigh | 0.940 | 0.845 | 8.89 | 8.48 |
| ss_hot_plow | 0.757 | 0.845 | 8.28 | 8.40 |
| ss_hot_highv_plow | 0.545 | 0.635 | 7.50 | 7.66 |
| ff_hot_phigh | 0.518 | 0.463 | 6.55 | 6.34 |
| tt | 0.138 | 0.218 | 1.47 | 1.38 |
| ss_hot | 0.283 | 0.407 | 2.05 | 1.78 |
| ss_cold | 0.493 | 0.431 | 4.04 | 3.62 |

The search balances the two locked crossings at about 0.845 dB and
8.4 degrees, which it reaches by moving error from ff_cold_phigh to
ss_hot_plow and from the crossings to tt and ss_hot. Neither row comes
within its limit (0.6 dB and 6 degrees), as the terms of section 16 lead
one to expect from pads alone, so the centred values were not applied and
the sheets keep the margins they have at the five corners.

22. Attempt 11, the tracking structure in the 16 dB bit alone
=============================================================

The chain split by bit put the crossing miss on the 16 dB bit, so the
structure of attempt 8 was given a sheet of its own, xschem/atten_8t.sch,
and the 16 dB bit was built from two of it. atten_8 keeps the 8 dB bit.
The chain loss therefore grows by the cost of two sections, not three.

With the sizes of attempt 9 and the schematic of atten_8t, the chain gave
0.43 to 0.67 dB of RMS error and 6.5 to 11.5 degrees of added phase over
the five corners and the three locked crossings (run "centre-s8t",
schematic atten_8t, extracted atten_8), because the pair's step was
0.7 dB short and its lag too large. The widths of MS1, MS3A and MS3B and
of MCA and MCB were then centred on the chain with R1, R2, CC and the
inductors around the pair, over the same eight cases together (scripts/centre.tcl,
three rounds). The result is given in the following table.

| Figure | Sizes of attempt 9 | Centred |
|--------|--------------------|---------|
| MS1 width | 160 um | 208 um |
| MS3A and MS3B width | 150 um | 165 um |
| MCA and MCB width | 525 um | 375 um |
| Worst RMS error, eight cases (schematic atten_8t) | 0.671 dB (ss_hot) | 0.378 dB (ss_hot_plow) |
| Worst added phase, eight cases (schematic atten_8t) | 11.52 deg (ff_cold_phigh) | 4.05 deg (ff_cold_phigh) |

The centring asked for a CC of 1.35 um and an R1 of 0.50 um. CC is held
at the kit's smallest MIM side of 2.0 um and R1 at 0.52 um (section 18),
which costs about 0.01 dB.

The cell was then drawn (section 23) with those widths and the chain was
run on its extraction. Before the passives were centred again, the
locked crossings gave 0.483 dB and 5.57 degrees (ff_cold_phigh) and the
five corners 0.410 dB and 5.00 degrees (ss_hot), all inside their rows,
with |S22| of -9.86 dB at ss_cold and 4.79 dB of loss at ss_hot (run
"centre-x1", extracted). Four rounds of R1, R2, CC and the three
inductors around the 16 dB bit over the same eight cases gave the final
values (R2 1.06 um, the link 0.9 nH, the inductor before the bit 1.0 nH
and the output inductor 0.57 nH), with the figures of the following table
on the full grid (verify runs of the last round, extracted).

| Case | RMS error (dB) | Added phase (deg) | Worst \|S11\| (dB) | Worst \|S22\| (dB) |
|------|----------------|-------------------|--------------------|--------------------|
| tt | 0.180 | 1.53 | -13.63 | -13.45 |
| ss_cold | 0.376 | 3.21 | -13.70 | -12.65 |
| ss_hot | 0.385 | 3.17 | -13.67 | -12.50 |
| ff_hot | 0.172 | 1.46 | -13.89 | -14.11 |
| ff_cold | 0.448 | 1.28 | -12.83 | -14.68 |
| ss_hot_plow | 0.341 | 3.22 | -13.48 | -12.68 |
| ff_cold_phigh | 0.445 | 4.49 | -13.77 | -14.47 |
| ff_hot_lowv | 0.224 | 1.66 | -14.11 | -13.93 |

Both crossing rows are met, and the aim of 0.5 dB and 5 degrees holds at
the locked crossings. The whole-run figures of every row are in the
README.

23. Drawing atten_8t
====================

The first drawing of atten_8t was the script of attempt 9, whose RF path
ran the length of a 316 um column. Its pair lost 2.54 dB at 2 GHz against
1.44 dB on the schematic, and its added phase at 3 GHz was +9.2 degrees
against -8.3 (tt). The causes and fixes met in the redraw are listed
below.

1. The sources of MPA and MPB reached vss only through the substrate ring
   of the port block, at 142 and 255 ohm, which removed most of the
   switched port lag in the attenuating state. Wide met3 and met4 vss
   bands and buses now hold them about 3 ohm from the pin.
2. Magic puts each finger's terminal at the middle of its gate edge, and
   evenly spread combs left that point 5 to 10 um of strip away. One
   drain comb and one source comb now straddle the middle, which took
   MS1's a and b resistance from 1.07 and 1.50 ohm to 0.83 and 1.15 ohm.
3. The generator's body vias clashed with the body ring at its corners
   (li.1, li.3, ct.2 and m1.1 in both decks), so the script draws its own
   mcon and met1 column and stops it short of the corners.
4. A narrower wall moved the x spine onto nb, and LVS saw x, na and nb as
   one net. MS2 is now placed with a set clearance from nb.

MS1 now sits between the a and b spines in the port row with MCA, MPA,
MCB and MPB beside it, the R1 rows and the balance switches under it, and
the shunt stack beside the balance switches (96.4 x 247.4 um). With the
sizes of attempt 9 the pair's drawn overhead at tt fell to 0.77 dB of
loss and -4.8 degrees of phase (section_16 bench, extracted less
schematic), against the aim of 0.3 dB and 4 degrees for the pair. About
0.3 dB of it is the well capacitance of section 24, and most of the rest
is the terminal resistance of the fingers. With the centred sizes,
`make section-terms CELL=8t` gives the figures of doc/section_terms.rst.

24. Well capacitance counted twice
==================================

Magic extracts no junction device for an isolated p-well or a deep
n-well, but it does extract their capacitance as linear capacitors: about
640 fF from the deep n-well of atten_8t to vss and 36 to 94 fF from each
pocket to the deep n-well. atten_8_wells and atten_8t_wells add the
kit's junction diodes of the same areas beside every instance, so the
extracted view counts the well loading twice. Removing Magic's deep
n-well capacitors from one extraction of atten_8t lowered the pair's loss
by 0.30 dB at tt. The rows are judged with the excess, which errs towards
loss. A fix that keeps the voltage dependence of the junctions, which the
supply sideband needs, without the linear copy is not built, and the
fault stands in signoff/pending (W2).

25. The tracking section beside the other sections in one deck
==============================================================

With atten_8t added to benches/model_sections.sp beside the other five
sections and their nine ports, the S-parameter analysis took about 70 s
a frequency point on the sparse solver, and the model bench did not
finish in ten minutes. The same deck without atten_8t took 1.6 s, and
atten_8t alone with its two ports 0.7 s. atten_8t therefore has a deck
of its own, benches/model_sections_16.sp, which also loads its driver
with the gates of the bit's second section as in the chain. The model
bench fits both decks, and at tt it gave 0.029 dB of agreement.

26. The confirming sideband transient on the tracking chain
==========================================================

With the extracted atten_8t pair the two-copy sideband transient took
2775 s of one thread, because the sparse solver costs three times one
copy for two copies in one matrix. The bench is now a command bench
(scripts/sideband_tran_bench.tcl): the S21 estimate runs on the sparse
solver with the rippled copy alone, and each copy's transient runs in its
own ngspice run on KLU, one thread each, two at a time. Both runs take
the same fixed step, and the post script refuses outputs whose time
points differ (they gave the same 70408 points). On one fixed netlist the
figures were equal to the last digit (sideband -60.21 dBc, floor
-93.51 dBc), in 284 s of wall time. At a tenth of the ripple the
sideband fell by 20.01 dB. The faults met on the way are listed below.

1. Any `.if` in a deck with the kit's library stops ngspice with
   "Undefined parameter [rrdl]", so the bench leaves the other copy's
   elements out of the deck instead.
2. ngspice wants the ports of an analysis numbered from 1, so the clean
   copy's ports follow the rippled copy's only when it is present.
3. A parameter given with `--at` comes in the header, before the deck's
   own `.param` lines, which would override it. The bench sets such
   parameters again at the end of the deck.
4. A stopped ngspice kept running after SIGTERM in two of several test
   runs, so the bench stops its runs with SIGKILL.

27. Solver sensitivity of the term split
========================================

The term split of atten_8t (make section-terms CELL=8t) found two
effects of the solver. With KLU the S-parameters of the cell moved by up
to 0.0008 dB and 0.02 degrees when unrelated circuits were added to the
deck, so its terms decks set the sparse solver. With either solver an
offset of 1 nV on vss moved the added phase at 3 GHz by 0.05 degrees
(schematic) and 0.08 degrees (extracted), and atten_8 at ss_hot_plow by
0.2 degrees and 0.011 dB, because every switch of these sections sits at
a drain-source voltage of zero, where rounding decides the operating
point. This scatter is in the term tables, atten_8's included, and is not
fixed. The balance share is measured by a step of the cell's vdd pin,
which also moves the gate capacitance of MS3A and MS3B, so the split
gives that share for the step alone and leaves its phase in the rest.

28. Glitch read from one output
===============================

The first glitch deck read the envelope of one chain's output in windows
of one carrier period. With atten_ctrl as transistors at tt it gave
1.26 dB for the change from 0 to 63 and 0.75 dB for 31 to 32, against
0.05 dB for 0 to 63 in the unsequenced deck. The six drivers switching
at once put a transient of about 24 mV on the output (video
feedthrough), and the part of it that falls inside a one-period window
reads as carrier. How much it reads depends on where the edge falls in
the window, so the two decks, whose edges lie 0.9 ns apart, disagreed on
the same change. The decks now carry a second chain on the same state
nets, fed the opposite carrier. Half the difference of the two outputs is
the carrier alone and half the sum is the transient, which is printed as
glitch_feedthrough_mv. The sequenced changes then read 0.03 dB at most at
tt, and 31 to 32 reads 6.16 dB with every pin at once.

29. CPU time of the glitch deck
===============================

The glitch deck misses the aim of 2 CPU-minutes a corner. The chain
alone with two copies runs 500 ns of carrier in about 300 s, and the
logic adds more than that, because its transistors (1,558 in the first
routed netlist) are evaluated at every 25 ps step of the carrier: 60 ns
took 88 s of transient with the logic and 10 s without it. These steps
were taken, each measured at tt:

1. KLU in place of the sparse solver, 2.4 times faster on the chain.
2. Device bypass, a tenth of the time of the unsequenced deck, with its
   glitch figures within 0.003 dB.
3. A clock tree of clkbuf_2 in place of clkbuf_8 and a hold bound of 2 ns
   on P, PS and RSTN, which took the logic from 1,558 to 1,364
   transistors (seven delay cells and the large tree buffers removed).
4. Changes 85 ns apart instead of 100 ns, since every change settles
   within 14 ns of the falling edge of LE.
5. The unsequenced deck at tt alone, since it carries no limit.
6. A step of 50 ps was tried and not kept: it cut a quarter of the time
   but moved the 0 to 63 glitch of the unsequenced deck from 0.05 to
   0.20 dB.
7. A vntol of 100 uV was tried and not kept: it cut 60 ns of the logic
   deck from 74 to 60 s of transient, but the whole serial deck only from
   631 to 618 s, and it moved that deck's glitch by 0.007 dB.
8. Trapezoidal integration at 50 ps was tried on the unsequenced deck and
   not kept: a third less CPU, but its small glitches read 0.04 to 0.10 dB
   against 0.01 to 0.05 dB at 25 ps.
9. The five sequenced changes were split into three runs from reset, side
   by side. One corner then took 7.5 minutes instead of 11, but 60% more
   CPU, which a CI run bound by CPU cannot spare, so it was not kept.

The serial change loads its start state on the parallel pins and only the
new word over SCLK, which keeps that deck at 420 ns.

The first whole run with these benches (run "ci-ec15bc2") passed but took
38 minutes. signoff starts the benches of the locked rows first and those
of the project's rows after them, so the glitch runs started 10 minutes
into the sign-off and set its tail. Including their rows ahead of the
locked file (signoff/atten_ip.toml) did not move them forward. The settle
bench now runs at a 25 ps step, which gave the same settle_ns at ss_cold
at half the CPU time. In the next run every settle figure at the five
corners equalled that of run "ci-ec15bc2" at 12.5 ps but one, 32 to 31 at
ss_hot (16.5 against 16.0 ns). That run (run "ci-cd26ecc") took 33 minutes: one corner of the
glitch bench took 815 s at the most and the serial deck 776 s, both with
the other runs beside them. CI stays about 3 minutes over its 30-minute
aim until the glitch runs can start with the locked benches or the logic
costs less to simulate.

30. The flow under a parallel make
==================================

The first clean-clone run of .ci/run with make ci building its parts side
by side (make -j4) stopped in the flow within its first seconds: the
flow's own make inherited the job server through MAKEFLAGS and ran its
floorplan steps out of order ("No rule to make target 2_1_floorplan.sdc").
scripts/flow.tcl now clears MAKEFLAGS, MFLAGS, MAKELEVEL and
MAKEOVERRIDES before it calls the flow, and make -j4 of the four builds
then ran clean in 71 s.
