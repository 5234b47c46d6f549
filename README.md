# arustep-atten

arustep-atten is a 6-bit digital step attenuator IP on SKY130. It sets 0
to 31.5 dB in 0.5 dB steps between two 50 ohm ports across 1 to 3 GHz,
one per element channel of a phased array. It is passive, so it draws only
leakage from its 1.8 V supply, and each bit carries a shunt-capacitor
phase-compensation network that holds the insertion phase nearly constant
from state to state.

## 1. Design

Six sections are cascaded in the order 4, 0.5, 1, 8, 2 and 16 dB. The 0.5
and 1 dB bits are simplified shunt T sections, the 2, 4 and 8 dB bits are
switched T sections, and the 16 dB bit is two tracking 8 dB sections
(atten_8t) driven together. Lumped inductors with a Q of 12 join the
sections and absorb their off capacitance. Each bit has a two-inverter
driver that turns its state pin into a complementary pair.

    RFIN -+-[4 T]-L-[0.5 sh]-L-[1 sh]-L-[8 T]-L-[2 T]-L-[8t]-L-[8t]-L-+- RFOUT
          Rdc  |        |         |        |       |      \     /          Rdc
             drv(D3)  drv(D0)   drv(D1)  drv(D4) drv(D2)   drv(D5)

Every switch is an nfet_01v8 with a gate resistor and a body resistor in an
isolated p-well, and every shunt arm is a stack of two switches with a
resistor from the middle node to VSS. Resistors are res_high_po and
capacitors cap_mim_m3_1. The leaf cells are xschem schematics in xschem/,
edited in xschem, with the reason for each size beside its device, and the
levels above them are SPICE in spice/.

The tracking section pairs each error term with one of its own kind. An
always-on switch (MS3A, MS3B) in each R1 arm carries the same share of MOS
on resistance as the series switch and the shunt stack, so the step holds
when the MOS corner moves against the resistors. An off nfet at each port
(MCA, MCB), grounded by a switch in the attenuating state, gives a lag of
MOS capacitance that tracks the lead through MS1's off capacitance. A
small CC trims what remains. The structure costs loss, so it sits in the
16 dB bit alone, which sets the error at the crossings of process and
passives.

The 8 dB section (atten_8), the tracking section (atten_8t, both halves of
the 16 dB bit) and the driver (atten_drv) are drawn by the Magic Tcl
scripts in layout/, and every bench simulates their extraction, the two
sections with wire resistance. Their well junctions, which Magic extracts
only as linear capacitance, sit in atten_8_wells and atten_8t_wells beside
each instance. The inductors and the other sections stay schematic.

The control logic atten_ctrl (rtl/atten_ctrl.sv) takes a word over a
serial interface or from parallel pins and drives the six state nets. The
rising edge of LE registers the new word B and applies the OR of the
applied state and B, and the falling edge applies B, so every change
passes only through states that are quieter than its louder end. It is
placed and routed on sky130_fd_sc_hd by the OpenROAD flow (flow/, make
flow), and the routed netlist, written by OpenROAD's write_cdl, is what the
IP level (spice/atten_ip.spice) simulates as transistors.

    SCLK SDI LE PS P0-P5 RSTN -> [atten_ctrl] -> D0..D5 -> [atten_top] RFIN/RFOUT
                                      |
                                     SDO

The pins of the IP, atten_ip, are listed in the following table. The
chain alone, atten_top, has the static state pins D0 to D5 in place of
the interface, and the locked benches simulate it.

| Pin   | Type   | Function |
|-------|--------|----------|
| RFIN  | RF     | 50 ohm port 1, DC level VSS |
| RFOUT | RF     | 50 ohm port 2, DC level VSS |
| SCLK  | input  | serial clock, data taken on the rising edge, at most 25 MHz |
| SDI   | input  | serial data, six bits, D5 first |
| SDO   | output | last bit of the shift register, changed on the falling edge of SCLK, for a daisy chain |
| LE    | input  | latch enable, whose rising and falling edges apply the word |
| PS    | input  | 1 takes the word from the shift register, 0 from P0 to P5 |
| P0–P5 | input  | parallel word, P0 0.5 dB to P5 16 dB, high attenuates |
| RSTN  | input  | asynchronous reset, low sets state 63 (31.5 dB) |
| VDD   | supply | 1.62 to 1.98 V, logic, drivers and switch gates |
| VSS   | ground | RF and supply ground |

## 2. Results

The figures below come from one run of `.ci/run` in a fresh clone of
commit 10142c8 on 2026-12-24 (run "ci-10142c8"), with shared/ beside it
and an empty HOME. It exited 0 with atten, atten_core and crossings all
signed off (SIGNOFF PASS). atten_8, atten_8t and atten_drv are simulated
from their extraction (the two sections with wire resistance), and the
other sections and the inductors from the schematic, so every chain
figure below is of that mixed view, named "extracted core" (signoff's
table says "on the schematic" for it, because not every cell is drawn).
atten_ctrl is simulated as the kit's cell transistors from its routed
netlist, without the wiring parasitics of its layout. The worst value
over the corners that the row covers is given with its corner.

| Configuration | Row | Limit | Worst | Corner | View | Status |
|---------------|-----|-------|-------|--------|------|--------|
| atten | function_tt, smallest step at 2 GHz | >= 0.1 dB | 0.379 dB | tt | extracted core | met |
| atten | function, smallest step at 2 GHz | >= 0.1 dB | 0.325 dB | ss_hot | extracted core | met |
| atten | insertion_loss, reference state | <= 6.0 dB | 4.49 dB | ss_hot | extracted core | met |
| atten | rms_error, 63 states, 1 to 3 GHz | <= 0.6 dB | 0.453 dB | ff_cold | extracted core | met |
| atten | rms_error_mismatch, 10 samples | <= 0.6 dB | 0.246 dB | tt sample 8 | extracted core | met |
| atten | added_phase | <= 6.0 deg | 3.19 deg | ss_cold | extracted core | met |
| atten | input_match, worst \|S11\| | < -10 dB | -12.84 dB | ff_cold | extracted core | met |
| atten | output_match, worst \|S22\| | < -10 dB | -12.50 dB | ss_hot | extracted core | met, under -12 dB at every corner |
| atten | input_p1db, reference state, 2 GHz | >= +5 dBm | +18.65 dBm | ff_hot | extracted core | met |
| atten | input_p1db_stretch | >= +8 dBm | +18.65 dBm | ff_hot | extracted core | stretch, met |
| atten | supply_sideband, S21 estimate | <= -50 dBc | -54.50 dBc | ss_hot | extracted core | met |
| atten | supply_sideband_transient | <= 3 dB | 0.83 dB | tt | extracted core | met |
| atten | quiescent_current, atten_ip after RSTN is released, states 63 and 0 | <= 1 uA | 0.0044 uA | tt | extracted core, atten_ctrl as transistors | met |
| atten | settling_stretch | <= 40 ns | 22.5 ns | ss_cold | extracted core | stretch, met |
| atten | model_agreement, 64 states at 2 GHz | <= 0.2 dB | 0.0333 dB | ff_hot | model against extracted core | met |
| atten | glitch, sequenced changes, words on the parallel pins | <= 0.5 dB | 0.058 dB | ff_cold | extracted core, atten_ctrl as transistors | met (project row) |
| atten | glitch_serial, 63 to 31 from the pins, then 31 to 32 with 32 shifted in | <= 0.5 dB | 0.014 dB (63 to 31) | tt | extracted core, atten_ctrl as transistors | met (project row) |
| atten | iq_state_high and iq_state_low, states applied in the iq windows | 63 and 0 | 63 and 0 | tt | atten_ctrl as transistors | met (project rows) |
| atten | ctrl_function, Icarus testbench mismatches | 0 | 0 of 38780 checks | none | RTL | met (project row, with ctrl_checks) |
| atten | ctrl_lint, Verilator -Wall warnings | 0 | 0 | none | RTL | met (project row) |
| atten | ctrl_setup_slack and ctrl_hold_slack | >= 0 ns | 9.79 and 0.29 ns | slow and fast Liberty | routed | met (project rows) |
| atten | ctrl_drc and ctrl_antenna | 0 | 0 and 0 | none | routed | met (project rows) |
| atten_core | section_function, atten_8 step at 2 GHz | 7.6 to 8.4 dB | 7.90 to 8.14 dB | ff_hot, ff_cold | extracted | met |
| atten_core | driver_function, rail error 40 ns after each edge | <= 10 % | 0.63 % | ss_cold | extracted | met |
| atten_core | pair_function, 16 dB bit of two atten_8t at 2 GHz | 15.6 to 16.8 dB | 16.15 to 16.40 dB | ff_cold, ss_hot | extracted | met |
| crossings | function | >= 0.1 dB | 0.365 dB | ff_cold_phigh | extracted core | met |
| crossings | insertion_loss | <= 6.0 dB | 4.40 dB | ss_hot_plow | extracted core | met |
| crossings | rms_error | <= 0.6 dB | 0.449 dB | ff_cold_phigh | extracted core | met |
| crossings | added_phase | <= 6.0 deg | 4.47 deg | ff_cold_phigh | extracted core | met |
| crossings | input_match | < -10 dB | -13.50 dB | ss_hot_plow | extracted core | met |
| crossings | output_match | < -10 dB | -12.68 dB | ss_hot_plow | extracted core | met |

The measurement and model tests gave 444 passed, 0 failed, with one listed
miss (the repeated extraction of atten_8, signoff/pending row E3). The
planted faults were all caught: the 4 dB section's Cc entered ten times
too wide fails added_phase, the 2 dB driver with swapped outputs fails
function and, since the model does not share the slip, model_agreement,
atten_8's layout script without its MIM fails LVS, and atten_ctrl
applying the new word at the rising edge of LE fails ctrl_function (1057
mismatches). The same logic fault was run once through the glitch bench
at tt by make glitch-fault (run "glitch-fault-364d708", on the working
tree from which commit 364d708 was made): the 31 to 32 change read
6.81 dB against 0.007 dB without it. What is open, and why, is listed in
signoff/pending. The datasheet is doc/datasheet.rst.

Outside CI, on the circuit of commit b35a884 (extracted core), the four
further crossings of `make crossings-record` gave 0.409 dB of RMS error at
worst (ff_cold_lowv) and 4.03 deg of added phase (ff_hot_phigh), and ten
fixed-seed mismatch samples at ss_cold gave 0.455 dB at worst (sparams
bench with `--samples 10`, run "mismatch-b35a884").

The tracking bit has two costs. The insertion loss at ss_hot grew from
3.71 to 4.49 dB, and the supply sideband estimate from -76.3 to -54.5 dBc
at ss_hot, because the gates of the always-on balance switches sit on VDD
through their resistors and follow its ripple.

Run "ci-10142c8" took 34 minutes (2014 s) on 8 cores, atten's benches
1317 s and its faults 426 s. Against run "ci-cd26ecc" on commit cd26ecc,
whose circuit, decks and flow configuration are the same, every figure of
the table is equal except the two glitch rows (their decks simulate the
flow's netlist, which each run builds anew): the glitch bench moved by at
most 0.003 dB and 0.25 ns of settling over the five corners (ff_cold
0.0579 against 0.059 dB, tt 0.0319 against 0.034 dB), and glitch_serial
read 0.0135 dB on its 63 to 31 change and 0.0074 dB on 31 to 32, against
0.008 dB. The cause of that spread between two runs of the same sources
was not looked into.

Run "ci-cd26ecc" took 33 minutes (1992 s) on 8 cores, which misses the aim
of 30 minutes. The builds and tests took 3 minutes, atten's benches
1302 s and its faults 497 s after them, and atten_core and crossings ran
beside them. signoff starts the benches of the locked rows first, so the
glitch runs began about 8 minutes into the sign-off, and at about 13
minutes each (the logic's 1,364 transistors are evaluated at every 25 ps
step of the carrier) they set the end of atten's benches. The steps taken
against it and the ones tried and not kept are in doc/failures.rst
section 29. An earlier clean-clone run of the same benches, before the
settle step was doubled, took 38 minutes (run "ci-ec15bc2"). The wall
time of one run of each bench, the longest over its corners in run
"ci-cd26ecc" (one thread each unless stated, with the other runs in
parallel), is given in the following table.

| Bench | Runs in CI | Time of one run |
|-------|------------|-----------------|
| glitch | 5 corners | 815 s (sequenced deck; at tt the unsequenced deck beside it) |
| glitch_serial | tt | 776 s |
| states | 5 corners, and 5 more for a fault | 180 s |
| sparams | 5 corners and 10 mismatch samples, and 5 more for a fault | 175 s |
| p1db | 5 corners | 183 s |
| sideband | 5 corners | 10 s |
| sideband_tran | tt | 458 s (estimate, then the two copies side by side) |
| iq | tt | 314 s (atten_ip with the logic as transistors) |
| settle | 5 corners | 105 s |
| model | 5 corners, and 5 more for a fault | 236 s (sections, fit, transistor chain and model chain) |
| ctrl_logic | once | under 1 s after the build, and once more for a fault |
| ctrl_flow | once | 3 s (static timing at two corners of the flow's result) |
| flow (make flow, before the tests) | once | 65 s of wall time on 2 cores |
| section (atten_core) | 5 corners | 20 s, after the extraction |
| section_16 (atten_core) | 5 corners | 5 s, after the extraction |
| driver (atten_core) | 5 corners | 129 s |
| states and sparams (crossings) | 3 corners each | 197 s at the most |

The chain configurations run on the sparse solver, because KLU stalls the
AC operating points of the extracted atten_8t (doc/failures.rst section
19 and signoff/chain.toml). The transient decks (settle, p1db and the
glitch decks) set KLU in the deck, which ran them 2.4 times faster with
the same figures at tt, and the sideband transient runs each copy's
transient on KLU in a run of its own (doc/failures.rst section 26).

## 3. Use

The main job runs the states, sparams, p1db, sideband, iq and settle
benches on the whole chain at the typical corner, in parallel, and prints
the results table. The sideband transient (about 9.5 minutes of wall time
in run "ci-1aefdaf") runs in CI and in the sideband targets below, not
here. On 8 cores make typical took 1 minute 43 s (3 minutes 56 s of CPU)
with the tree of run "ci-49ed536", before the chain moved to the sparse
solver, and it was not timed again.

    make typical

The test command builds the netlists from the schematics, the layouts
from their scripts, the Verilog-A modules and atten_ctrl's routed netlist
(make flow), runs the tests (tests/run_tests.tcl, whose last line
is "N passed, N failed") and then `signoff run` on signoff/atten.toml,
signoff/atten_core.toml and signoff/crossings.toml side by side (atten
on every core, the other two on 2 each, which finish in atten's first
minutes), prints their logs in that order and then signoff/pending:

    make ci

`.ci/run` installs what is missing and runs `make ci`. The records that are
too long for CI are make targets, listed in the following table. Their
results are recorded in doc/failures.rst, doc/datasheet.rst and
doc/section_terms.rst.

| Target | What it runs |
|--------|--------------|
| make crossings-record | states and sparams at four more crossings (signoff/records/crossings_more.toml) |
| make sideband-tenth | the sideband transient at a tenth of the ripple, whose sideband must fall by 20 dB |
| make sideband-tight | the sideband transient at tight settings (gear, reltol 1e-5, 1/64 carrier-period step) |
| make compensation | the 16 dB bit's added phase with and without the CC, MCA and MCB of atten_8t, schematic, tt |
| make model-record | the model bench at MODEL_CORNER (default tt), then the Verilog-A chain over the 64 states from 0.5 to 4 GHz (build/records/model_sweep) and a Touchstone file for each state (build/touchstone) |
| make datasheet-plots RUN=NAME | the datasheet curves in doc/ from the sparams and glitch runs of a signoff run (SPARAMS, default build/signoff/atten/spec/sparams, and GLITCH, default build/signoff/atten/spec/glitch/tt) and the model record |
| make glitch-fault | the planted LE fault (tests/faults/atten_ctrl_le_direct.patch) in a copy of the sources, its own flow and the glitch bench at tt, which must read glitch_31_32_db above 0.5 dB |
| make section-terms CELL=8 | atten_8 alone at the five corners and seven crossings, its step and added phase split into their terms (CELL 8t, 4 or 2, VIEW=schematic for the schematic; CELL=8t also gives the drawn overhead at tt) |
| make section-wiring | the fixed shunt-arm resistance and bridge capacitance of the extracted atten_8 that section-terms uses (CELL=8t for atten_8t, with its series-arm and port wiring) |
| make section-pair | the 16 dB pair with its link at the 12 cases, worst \|S11\| and \|S22\| of both states from 1 to 3 GHz (PAIR_VIEW=schematic for the schematic) |
| make chain-bits | sparams of the chain at the same 12 cases and its error split by bit |
| make centre-baseline | sparams at the five corners and the seven crossings into build/centre/signoff, the run folders of make centre |
| make centre | the centring of the knobs in CENTRE_KNOBS (default scripts/centre.knobs) over the run folders CENTRE_RUNS: one perturbation run per knob and case at 1, 1.5, 2, 2.5 and 3 GHz, a search on the linear model, and a verify run of every case on the full grid, into build/centre |
| make layout | build/layout/atten_8.gds, atten_8t.gds and atten_drv.gds from layout/ |
| make model | build/model/*.osdi from model/*.va by OpenVAF |
| make flow | atten_ctrl through the OpenROAD flow on sky130hd into build/flow, and its transistor netlist build/flow/atten_ctrl.spice from write_cdl |

doc/atten_8.png, doc/atten_8t.png and doc/atten_drv.png are rendered from those GDS files by
`$PYTHON_EXE scripts/layout_png.py build/layout/CELL.gds CELL doc/CELL.png`.

## 4. Tools

The project needs ngspice 45, xschem, Magic, OpenVAF, tclsh with tcllib,
GNU make, gnuplot (Debian's gnuplot-nox, for the datasheet curves and their
tests), the SKY130 PDK under $PDK_ROOT, KLayout's Python module for the
layout plots, Icarus Verilog and Verilator for the control logic, the
OpenROAD flow scripts under $FLOW_HOME with Yosys and OpenROAD for its
placement and routing, and the sign-off command `signoff`. signoff judges every row of the
three configurations in signoff/, which include the locked rows in
signoff/*.limits.toml, checks DRC and LVS of the drawn cells and extracts
them. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending
with its reason. The configurations of the whole chain (atten, crossings
and the two records) also include signoff/chain.toml, which holds their
cells and solver setting.

## 5. Design notes

The first design figure is the phase compensation of the 16 dB bit. The
section phase equations and the sizing of every Cc are derived in
xschem/sections.rst, and `make compensation` shows the 16 dB bit with and
without the CC, MCA and MCB of atten_8t (schematic, tt): its worst added
phase from 1 to 3 GHz was 0.99 deg with them and 8.71 deg without, on the
circuit of commit b35a884.

The pads and every Cc were centred on the chain with the extracted
sections, from a linear model of all 64 states over many cases judged
together (doc/failures.rst sections 9, 12, 21 and 22). scripts/centre.tcl
(make centre) builds that model from copies of signoff's sparams run
folders, with its knobs (the instance parameters that it varies) read from
scripts/centre.knobs, and judges every case with the figures of
scripts/sparams_post.tcl.

The crossings of process and passives set the accuracy. The step of a
plain switched T section follows its switches' on resistance, which does
not scale with the passives, and the lag of its Cc scales with R1 times Cc
while the lead it cancels does not. doc/section_terms.rst splits these
errors by term and the chain's error by bit, and at every crossing the
16 dB bit set both rows. Ten attempts (doc/failures.rst sections 9, 12 and
16 to 21) tried sizes and structures, and the structure that tracked cost
too much loss in three sections. In the present design it sits in the
16 dB bit alone (atten_8t, attempt 11, section 22). Its switch widths were
centred on the chain over the five corners and the three locked
crossings, and then R2, CC and the three inductors around the bit were
centred on the extraction. The drawn cell (section 23) keeps MS1 between
the port spines, and its overhead over the schematic is about 0.77 dB and
-4.8 deg for the pair at tt, which the centring absorbs. atten_8 keeps the
8 dB bit with its plain structure and an 18.26 um square Cc.

The Verilog-A model in model/ has one module for each section type (a pi of
R, L and C whose elements switch with the state pin) and one for the
inductor. The model bench (scripts/model_bench.tcl, a command bench in
signoff/atten.toml) simulates each section alone in both states at the
corner, loaded by its driver as in the chain (atten_8t in a deck of its
own, benches/model_sections_16.sp), fits the elements over 1 to
3 GHz, and compares the Verilog-A chain with the transistor chain over the
64 states at 1, 2 and 3 GHz. The fault drive2_swapped_model plants the
2 dB driver swap, which the model does not share, and fails
model_agreement.

The deep n-well of every section is tied to VDD through about 25 kohm, so
that it follows the 1 MHz supply ripple as the S21 estimate assumes. With
the first value of about 195 kohm the confirming transient read 4.2 dB
under the estimate.

## 6. Documents

| File | Contents |
|------|----------|
| xschem/sections.rst | phase equations of the sections and the sizing of Cc |
| doc/design_review.rst | review findings of the plan and the benches that cover them |
| doc/failures.rst | design failures met, with cause and fix |
| doc/section_terms.rst | error terms of the sections and the chain by bit at the corners and crossings |
| doc/datasheet.rst | the datasheet |
| doc/attenuation.png, error.png, phase.png, match.png, model_sweep.png | the datasheet curves |
| doc/atten_8.png, doc/atten_8t.png, doc/atten_drv.png | the drawn cells |
| signoff/pending | every row or part not met or not built yet |
