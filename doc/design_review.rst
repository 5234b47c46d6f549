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
| W1  | Extracted rows pass with no wire resistance: 1 ohm in series with MS1 and 1 ohm in the shunt arm of each atten_8 move the 16 dB bit by 0.32 dB, which takes the RMS drift from 0.31 dB to 0.59 dB | high | The drawn cells are extracted with wire resistance (parasitics = "rc"), and a known wire's resistance is checked in the extracted netlist | not built yet, listed in signoff/pending until atten_8 and atten_drv are drawn |

2. Open coverage
================

The crossings of the specification's ranges (ss with low passives, ff with
high passives, ff at 1.62 V and 85 C) have not been run yet. They are run
once, outside CI, before the corners are closed, and stand in
signoff/pending until then.
