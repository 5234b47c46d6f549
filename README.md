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
switched T sections, and the 16 dB bit is two 8 dB sections driven
together. Lumped inductors with a Q of 12 join the sections and absorb
their off capacitance. Each bit has a two-inverter driver that turns its
state pin into a complementary pair.

    RFIN -+-[4 T]-L-[0.5 sh]-L-[1 sh]-L-[8 T]-L-[2 T]-L-[8 T]-L-[8 T]-+- RFOUT
          Rdc  |        |         |        |       |      \       /        Rdc
             drv(D3)  drv(D0)   drv(D1)  drv(D4) drv(D2)    drv(D5)

Every switch is an nfet_01v8 with a gate resistor and a body resistor in an
isolated p-well, and every shunt arm is a stack of two switches with a
resistor from the middle node to VSS. Resistors are res_high_po and
capacitors cap_mim_m3_1. The leaf cells are xschem schematics in xschem/,
edited in xschem, with the reason for each size beside its device, and the
levels above them are SPICE in spice/.

The 8 dB section (atten_8, also both halves of the 16 dB bit) and the
driver (atten_drv) are drawn by the Magic Tcl scripts in layout/, and every
bench simulates their extraction, atten_8 with wire resistance. The well
junctions of atten_8, which Magic does not extract, sit in atten_8_wells
beside each instance. The inductors and the other sections stay schematic.

The pins are listed in the following table.

| Pin   | Type   | Function |
|-------|--------|----------|
| RFIN  | RF     | 50 ohm port 1, DC level VSS |
| RFOUT | RF     | 50 ohm port 2, DC level VSS |
| D0–D5 | input  | D0 0.5 dB, D1 1 dB, D2 2 dB, D3 4 dB, D4 8 dB, D5 16 dB, high attenuates |
| VDD   | supply | 1.62 to 1.98 V, drivers and switch gates |
| VSS   | ground | RF and supply ground |

## 2. Results

The figures below come from one run of `.ci/run` in a fresh clone of
commit 917f978 on 2026-12-23 (run "ci-917f978"), which ended in SIGNOFF
OPEN. Every figure is from the schematic (no layout is drawn yet), and the
worst value over the corners that the row covers is given with its corner.

| Row | Limit | Worst | Corner | Status |
|-----|-------|-------|--------|--------|
| function_tt, smallest step at 2 GHz | >= 0.1 dB | 0.445 dB | tt | met |
| function, smallest step at 2 GHz | >= 0.1 dB | 0.246 dB | ff_hot | met |
| insertion_loss, reference state | <= 6.0 dB | 3.10 dB | ss_hot | met |
| rms_error, 63 states, 1 to 3 GHz | <= 0.6 dB | 0.491 dB | ss_hot | met |
| rms_error_mismatch, 10 samples | <= 0.6 dB | 0.299 dB | tt sample 3 | met |
| added_phase | <= 6.0 deg | 3.25 deg | ss_cold | met |
| input_match, worst \|S11\| | < -10 dB | -13.70 dB | ff_cold | met |
| output_match, worst \|S22\| | < -10 dB | -12.51 dB | ss_hot | met |
| input_p1db, reference state, 2 GHz | >= +5 dBm | +19.10 dBm | ss_hot | pending, no figure at ss_cold |
| input_p1db_stretch | >= +8 dBm | +19.10 dBm | ss_hot | stretch, no figure at ss_cold |
| supply_sideband, S21 estimate | <= -50 dBc | -68.14 dBc | ss_hot | met |
| supply_sideband_transient | <= 3 dB | 9.07 dB | tt | pending, floor -61.4 dBc |
| quiescent_current | <= 1 uA | 0.0026 uA | tt | met |
| settling_stretch | <= 40 ns | 36.0 ns | tt | stretch, met |
| model_agreement | <= 0.2 dB | none | none | pending, model not built |

Both planted faults were caught in that run (the 8 dB section without Cc
fails added_phase, and the 2 dB driver with swapped outputs fails
function). The measurement tests gave 189 passed, 0 failed. The whole run
took about 49 minutes on 8 cores, of which the sideband_tran bench alone
took about 47, so CI is over its 30-minute aim. What is open, and why,
is listed in signoff/pending.

## 3. Use

The main job runs the states, sparams, p1db, sideband, iq and settle
benches on the whole chain at the typical corner, in parallel, and prints
the results table. The sideband transient takes about 9 CPU-minutes on its
own and runs in CI and in the sideband targets below.

    make typical

The test command builds the netlists from the schematics and the layouts
from their scripts, runs the tests (tests/run_tests.tcl, whose last line
is "N passed, N failed") and then `signoff run` on signoff/atten.toml,
signoff/atten_core.toml and signoff/crossings.toml, and prints
signoff/pending:

    make ci

`.ci/run` installs what is missing and runs `make ci`. The records that are
too long for CI are make targets, listed in the following table. Their
results are recorded in doc/failures.rst.

| Target | What it runs |
|--------|--------------|
| make crossings-record | states and sparams at four more crossings (signoff/records/crossings_more.toml) |
| make sideband-tenth | the sideband transient at a tenth of the ripple, whose sideband must fall by 20 dB |
| make sideband-tight | the sideband transient at tight settings (gear, reltol 1e-5, 1/64 carrier-period step) |
| make compensation | the 16 dB bit's added phase with and without the Cc of atten_8, schematic, tt |
| make layout | build/layout/atten_8.gds and atten_drv.gds from layout/ |

doc/atten_8.png and doc/atten_drv.png are rendered from those GDS files by
`$PYTHON_EXE scripts/layout_png.py build/layout/CELL.gds CELL doc/CELL.png`.

## 4. Tools

The project needs ngspice 45, xschem, Magic, tclsh with tcllib, GNU make,
the SKY130 PDK under $PDK_ROOT, KLayout's Python module for the layout
plots, and the sign-off command `signoff`. signoff judges every row of the
three configurations in signoff/, which include the locked rows in
signoff/*.limits.toml, checks DRC and LVS of the drawn cells and extracts
them. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending
with its reason.

## 5. Design notes

The first design figure is the phase compensation of the 16 dB bit. The
section phase equations and the sizing of every Cc are derived in
xschem/sections.rst, and `make compensation` shows the 16 dB bit with and
without the Cc of atten_8 (schematic, tt).

The pads and every Cc were centred on the chain with the extracted
atten_8, from a linear model of all 64 states at the five corners and the
three crossings, with the five corners held first (doc/failures.rst
sections 9 and 12). The drawn atten_8 carries about 67 fF of wiring
across MS1 and 107 to 137 fF across each half of its stack, so its Cc is
18.26 um square.

At the crossings the chain misses rms_error and added_phase. The step of
a switched T section follows the switch on resistance, which does not
scale with the passives, and the lag of Cc scales with R1 times Cc while
the lead it cancels does not. Three recorded attempts (re-centring over
every corner, a narrower stack, a wider stack and switch) showed the trade
of on resistance against off capacitance in nfet_01v8, so both rows stand
in signoff/pending with their figures.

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
| doc/atten_8.png, doc/atten_drv.png | the drawn cells |
| signoff/pending | every row or part not met or not built yet |
