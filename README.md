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
capacitors cap_mim_m3_1. The leaf cells are xschem schematics in xschem/
(drawn by scripts/draw_schematics.py), and the levels above them are SPICE
in spice/.

The pins are listed in the following table.

| Pin   | Type   | Function |
|-------|--------|----------|
| RFIN  | RF     | 50 ohm port 1, DC level VSS |
| RFOUT | RF     | 50 ohm port 2, DC level VSS |
| D0–D5 | input  | D0 0.5 dB, D1 1 dB, D2 2 dB, D3 4 dB, D4 8 dB, D5 16 dB, high attenuates |
| VDD   | supply | 1.62 to 1.98 V, drivers and switch gates |
| VSS   | ground | RF and supply ground |

## 2. Results

RESULTS

## 3. Use

The main job runs every bench on the whole chain at the typical corner and
prints its figures:

    make typical

The test command builds the netlists from the schematics, runs the
measurement tests and then `signoff run` on each configuration in
signoff/:

    make ci

`.ci/run` installs what is missing and runs `make ci`.

## 4. Tools

The project needs ngspice 45, xschem, tclsh with tcllib, GNU make, the
SKY130 PDK under $PDK_ROOT, and the sign-off command `signoff`. signoff
judges every row of signoff/atten.toml, which includes the locked
specification rows in signoff/atten.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending with its reason.

## 5. Design notes

NOTES

## 6. Documents

| File | Contents |
|------|----------|
| xschem/sections.rst | phase equations of the sections and the sizing of Cc |
| doc/design_review.rst | review findings of the plan and the benches that cover them |
| doc/failures.rst | design failures met, with cause and fix |
| signoff/pending | every row or part not met or not built yet |
