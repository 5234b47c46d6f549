======================================================================
design_review.rst   plan review findings and their coverage
======================================================================

1. Findings
===========

The plan was reviewed against the specification by hand calculation on the
kit's device models, and each finding was worked as a concrete failing
case. The table lists each case, its severity, the fix, and the bench or
run that covers it. Rows under "Coverage" name what CI runs unless stated.

| #   | Failing case | Severity | Fix | Coverage |
|-----|--------------|----------|-----|----------|
| R1  | Drivers on the wrong bits give 13.5 dB at state 15 and 2 dB at state 16 | high | Each driver sits on its own bit (D0 0.5 dB to D5 16 dB) in atten_top | states bench prints bit0_db to bit5_db and step_min_db; rows function_tt and function |
| R2  | Corner drift of the pads far above the RMS error budget (0.60 to 0.73 dB at ss_hot) | high | Series switches near 1.9 ohm, stacks near 5% of R2, every bit centred between the ss and ff corners in the chain | sparams bench, row rms_error at all five corners |
| R3  | Loss and match tied, so 2.9 dB of series loss gives S11 of -10.9 dB | high | Reference series resistance held near 1.5 dB, inductors sized for match | sparams bench, rows input_match and output_match at all five corners |
| R4  | ff with low passives at -40 C is the worst accuracy corner and was not locked | high | ff_cold is a locked corner | every row at ff_cold; the crossings run is listed as pending (section 2) |
| R5  | Forward body bias of a single off shunt switch starts compression near +4 dBm at ff_hot | medium | Every shunt arm is a stack of two with a middle resistor, gate and body on resistors over ten times their reactance | p1db bench, rows input_p1db and input_p1db_stretch at all five corners |
| R6  | Sections designed between ideal 50 ohm ports come out 30% high in the chain | medium | Pad values centred in the whole chain with inductors and wire loads | states bench single-bit steps; row rms_error at tt |
| R7  | The sideband estimate left out the series switches, and a default transient cannot resolve it | medium | Estimate from complex S21 with every on switch; transient over a whole ripple period at a fixed step with tight tolerances, with its no-ripple floor | sideband bench (row supply_sideband); sideband_tran bench prints sideband_floor_dbc and floor_margin_db beside sideband_diff_db |
| R8  | First bench budgets added to 70 CPU-minutes | medium | One ngspice start per bench and corner, states looped in .control, mismatch at tt only | CI time recorded in the README |
| R9  | Ideal-pad tests pass with a radian, sign, /2 or 10·log slip | medium | Phase cases of +2.0 and -3.5 deg in both orders, S21 records 0.0100 dB apart giving -70.8 dBc | tests/meas/sparams.test and tests/meas/sideband.test |
| R10 | Lone-max rows met only by a negative figure, signed phase hiding a -8 deg state | low | phase_error_deg is the largest wrapped magnitude, sideband_diff_db is absolute, iq_ua positive, spread printed apart | tests/meas/sparams.test (-8 and +2 deg in both orders) |
| W1  | Extracted rows pass with no wire resistance: 1 ohm in series with MS1 and 1 ohm in the shunt arm of each atten_8 move the 16 dB bit by 0.32 dB, which takes the RMS drift from 0.31 dB to 0.59 dB | high | atten_8 is extracted with wire resistance (parasitics = "rc"), and its pads are re-centred on the extraction | tests/layout/atten_8_strap.test finds the strap of MS1 at port a in the extracted netlist; every row of atten.toml and crossings.toml runs on the extracted atten_8 |

2. Review of the first cut and of the drawn-core plan
=====================================================

The first cut was read as netlists and its benches were run on the
schematic at the five corners, at the crossings and with 30 mismatch
samples. The plan for the drawn core, the model and CI was then read
against it. The findings and their coverage are listed below.

| #   | Failing case | Severity | Fix | Coverage |
|-----|--------------|----------|-----|----------|
| C1  | ss, 1.62 V, 85 C, low passives gives 0.80 dB RMS error and 5.7 deg; ff, 1.98 V, -40 C, high passives gives 6.9 deg; ff, 1.62 V, 85 C gives 0.54 dB | high | Every section re-centred over the five corners and three crossings; narrower and wider stacks tried (doc/failures.rst section 9) | signoff/crossings.toml runs states and sparams at the three crossings in CI; make crossings-record runs four more; the misses stand in signoff/pending with three recorded attempts |
| C2  | sideband_tran took 46 of CI's 49 minutes and resolved neither the sideband nor its floor | high | Two copies of the chain in one transient, each with its own 50 ohm source, the sideband taken from their difference; the deep n-wells tied through about 25 kohm so that they follow the 1 MHz ripple as the S21 estimate assumes | sideband_tran bench, row supply_sideband_transient, with its floor printed; CPU time in the README |
| C3  | input_p1db has no figure at ss_cold, and every level is read while the wells still drift | medium | The sweep stops once compression passes 1 dB, and each level is read from a settled envelope whose criterion is printed | p1db bench, rows input_p1db and input_p1db_stretch at the five corners |
| C4  | The leaf sheets were written by a script that held their sizes and reasons | medium | The script was removed; the sheets are the source, with the reason for each size as text beside its device | reading the sheets in xschem/ |
| C5  | After the 32 to 31 edge the envelope sits 0.13 dB off for about 24 ns, and settle_ns moves 10 to 15 ns with the integration method | medium | The tail was numerical: the kit's pw2dn diode keeps about 1e-12 ohm of series resistance at the drawn area, so every p-well diode is entered with area 1e-6 and its area moved into the perimeter (doc/failures.rst section 8) | settle bench at the five corners; the halved step (--at max_step=6.25p) gave the same settle_ns at every corner on the schematic |
| C6  | make typical also ran the 46-minute transient | low | make typical runs every bench but the sideband transient at tt in parallel and prints the results table | make typical took 1 minute 43 s on 8 cores (README) |
| D1  | A Cc fault on atten_8's schematic goes blind once atten_8 is drawn | high | The Cc fault sits on atten_4, which stays schematic; leaving its Cc out moves the phase by under 2.5 deg, so the planted slip is a width entered as 55.9 um for 5.59 um | fault atten_4_cc_slip caught by added_phase in atten.toml |
| D2  | Magic extracts no p-well or deep n-well junction, so atten_8's well diodes fail LVS | high | The bodies and dnw are ports of atten_8, and atten_8_wells carries the diodes beside every instance | LVS of atten_8 in atten_core.toml |
| D3  | Eighty 5 um fingers cost about 30 times the CPU of one device after extraction | high | MS1 and the stacks are drawn with 8 fingers of 50 and 80 um, strapped by two or three combs a terminal, which took the extraction from 3468 to about 735 resistors, and KLU factors the transients | CPU time of the extracted benches in the README; CI took 26 minutes |
| D4  | Two copies in every deck and a tenth-ripple run in CI make four chain transients | high | One two-copy transient in CI, whose copies run side by side in runs of their own on one time grid since the 16 dB bit became atten_8t; the tenth-ripple run and the tight run are make targets (sideband-tenth, sideband-tight) whose results are recorded | sideband_tran bench; doc/failures.rst sections 7 and 26 |
| D5  | The first drawn-core rows passed whatever was built | medium | The 8 dB step is locked to 7.6 to 8.4 dB, the driver level is taken 40 ns after each edge under the 16 dB bit's load, and the model is fitted over the band | rows section_function and driver_function in atten_core.toml; the model bench fits over 1 to 3 GHz and prints model_error_1ghz_db and model_error_3ghz_db beside model_error_db |

3. Review of the built specification and of the accuracy plan
=============================================================

The landing with the drawn core was reviewed as netlists and runs (E1 to
E5), and the plan for accuracy was reviewed against the built design (F3
and F5). Each finding is listed below with what covers it.

| #   | Failing case | Severity | Fix | Coverage |
|-----|--------------|----------|-----|----------|
| E1  | The crossings miss rms_error and added_phase (0.92 dB and 9.2 deg on the extracted core), because the switch share of the step and the lead through MS1 do not scale with the pads | high | Section errors split by term and by bit; structures that pair like with like tried on atten_8 alone (attempts 4 to 8) and drawn (attempt 9); the tracking structure put into the 16 dB bit alone as atten_8t (attempt 11) | make section-terms and make chain-bits (doc/section_terms.rst, doc/failures.rst sections 16 to 22); crossings.toml in CI, rows met |
| E2  | \|S22\| of -10.98 dB at ss_hot, from the 16 dB end | medium | An output inductor after the 16 dB bit, centred with the link over the five corners and seven crossings | row output_match at the five corners; the table of the README gives the worst |
| E3  | Two extractions of one tree differ | medium | Every generated cell of atten_8 and atten_drv is named after its instance, so two builds write the same GDS; Magic's extresist still orders net pieces by pointer address | tests/layout/atten_repeat.test (the GDS case passes; the extraction case is a listed miss, and signoff/pending holds E3 as a tool row) |
| E4  | Chain rows are of the mixed view, since the 0.5, 1, 2 and 4 dB sections are not drawn | medium | Waits on a section structure that meets the chain's loss (attempt 9) | signoff/pending row E4 |
| E5  | Copies of the cell block, the tight sideband deck, the gnuplot templates and the R1 and R2 rows | low | One [[cell]] and [spice] block in signoff/chain.toml, included by every chain configuration and the section cases; one sideband_tran.sp with its tight settings as a parameter; one template proc; one unit_row proc | `duplicates --change`; DRC and LVS of atten_core |
| F3  | A MIM bridge costs match | high | The section table carries \|S11\| and \|S22\| of atten_8 in both states, and make section-pair those of the 16 dB pair with its link; a bridge was tried (attempt 5) and not kept | make section-terms and make section-pair; atten_8 reaches -13.89 dB and the pair -11.27 dB, both in the reference state at 3 GHz, so the -16 dB aim stands in signoff/pending as F3 |
| F5  | Centring one crossing against another doubles the other | medium | Every centring is judged at the five corners and the seven recorded crossings together | make centre (scripts/centre.tcl over the 12 cases) |

4. Review of the accuracy landing
=================================

The landing of the term split and the structures tried was reviewed by a
clean-clone run and six further crossings (G1 to G5). Each finding is
listed below with what covers it.

| #   | Failing case | Severity | Fix | Coverage |
|-----|--------------|----------|-----|----------|
| G1  | The crossing miss is the 16 dB bit (+1.02 dB and -6.4 deg at ff_cold_phigh, 3 GHz), and attempt 9 paid the tracking structure's loss in three sections | high | The structure in the 16 dB bit alone, as the leaf cell atten_8t used twice with the link outside the core; its switch widths, R2, CC and the inductors around the bit centred on the chain over the five corners and three crossings | crossings.toml in CI (rows met); make crossings-record; make chain-bits; insertion_loss at the five corners (doc/failures.rst section 22) |
| G2  | Attempt 9 lost 0.48 dB and 9.6 deg per section to a 316 um RF column | high | atten_8t drawn with MS1 between the port spines, the shunt stack beside the balance switches and the MPA and MPB sources strapped to vss; the overhead is recorded and stays over its aim of 0.15 dB | make section-terms CELL=8t and make section-wiring CELL=8t (doc/section_terms.rst section 11, doc/failures.rst section 23); row pair_function in atten_core |
| G3  | CI time follows one thread of sideband_tran, which the wider 16 dB cell slows further | medium | The estimate on the sparse solver and each copy's transient in its own KLU run, two at a time, on one time grid; the chain on the sparse solver, which KLU stalls on with atten_8t | the README's bench-time table from one named run (doc/failures.rst section 26) |
| G4  | The mismatch run at ss_cold reached 0.504 dB of 0.6 | medium | Judged again with atten_8t in place: 10 fixed-seed samples at ss_cold gave 0.455 dB at worst | a record run of the sparams bench at ss_cold with 10 samples (README section 2) |
| G5  | A Python writer of section netlists outweighed the sheets | low | The kept variant became the sheet xschem/atten_8t.sch and the writer was removed | the tree |


5. Review of the control interface plan
=======================================

The plan for the serial control interface was reviewed with the accuracy
plan (F3 and F5 are in section 3). The findings that bear on the control
logic, its flow and its benches are listed below with what covers them.

| #   | Failing case | Severity | Fix | Coverage |
|-----|--------------|----------|-----|----------|
| F1  | Yosys's write_spice writes a dfrtp_1 as q, clk, d, rn, vpwr, vgnd, and ngspice runs the scrambled netlist without a word | high | OpenROAD's write_cdl against the kit's CDL masters writes the routed netlist, and scripts/flow.tcl turns it into build/flow/atten_ctrl.spice with every instance's pins checked against the kit's subcircuits | tests/ctrl/ctrl_netlist.test shifts one word through the transistor netlist at tt and compares SDO and D0 to D5 with Icarus, and checks every flip-flop's pin order |
| F2  | Serially loaded glitch changes at five corners would take CI to about 40 minutes | high | Words on the parallel pins at the five corners, one serial change at tt, the logic fault aimed at the Icarus bench with its glitch catch a make target, the flow's netlist built once per build, settle and p1db on KLU, settle at a 25 ps step; the aim of 2 CPU-minutes a corner is missed (815 s at the most), because the logic's transistors are evaluated at every step of the carrier, and CI took 33 minutes, over its 30-minute aim | glitch bench at five corners and glitch_serial at tt in CI; make glitch-fault (run "glitch-fault-364d708"); bench times and CI time of run "ci-cd26ecc" in the README (doc/failures.rst sections 28 and 29) |
| F4  | In parallel mode the falling edge of LE read the live pins, so P written with LE gave the unsequenced change | medium | The rising edge of LE registers the word, and both edges apply from that register | tb/atten_ctrl_tb.sv changes P and PS while LE is high, 2 ns after its rising edge among them (ctrl_logic bench, row ctrl_function); setup and hold to LE in the datasheet's timing table |
| F6  | P0-P5 changed with LE's rising edge: the routed logic applies the previous word | medium | Datasheet section 9: set P 3 ns before LE rises, hold 2 ns, two port writes | Datasheet 4.3's setup and hold; no CI bench |
