======================================================================
section_terms.rst   error terms of the sections over the crossings
======================================================================

1. Description
==============

The chain meets every row at the five corners of signoff/atten.limits.toml,
where the MOS corner and the passives move together, and misses
rms_error and added_phase at the crossings, where they move apart. This
record splits the step and the added phase of each switched T section,
taken alone between 50 ohm ports, into the terms that do not scale with
its resistor pad, and splits the error of the chain by bit. It covers 12
cases: the five corners (tt, ss_cold, ss_hot, ff_hot, ff_cold), the three
crossings of signoff/crossings.limits.toml (ss_hot_plow, ff_cold_phigh,
ff_hot_lowv) and the four of signoff/records/crossings_more.toml
(ss_cold_plow, ff_hot_phigh, ff_cold_lowv, ss_hot_highv_plow).

Every figure below comes from one run of the make targets of section 3 on
commit aefd2f6 on 2026-12-23 (run "terms-aefd2f6"). No circuit was
changed for it.

2. Terms
========

The deviation of a section at a case is its step (attenuating minus
reference loss) or added phase (phase of S21, attenuating minus
reference) less its value at tt. It is split into the shares listed in the
following table.

| Share | Measured by | Deviation at the case | Share of the deviation |
|-------|-------------|-----------------------|------------------------|
| Reference | reference state of the same run | the change of the reference loss and phase from tt | minus that change, exactly |
| Shunt | +0.5 ohm in series with the section's vss pin, attenuating state | dR = Rsw + Rw - (Rsw(tt) + Rw) kR | sensitivity times dR |
| Bridge | +10 fF between a and b, attenuating state | dC = Coff + Cw - (Coff(tt) + Cw) kC | sensitivity times dC |
| Rest | difference | deviation less the three shares | pad scaling, the off stack, what the linear split leaves out |

Rsw is the on resistance of two nfet_01v8 of the cell's MS2 size in
series, and Coff the capacitance across one MS1 copy held off, each
measured on a lone copy in the same run with its gate and body on
resistors of the cell's RG and RB. kR is the resistance of one
res_high_po unit of the cell's R2 size over its tt value, and kC that of
one cap_mim_m3_1 of the cell's Cc size. Rsw, MS1's on resistance and the
unit resistance are taken at zero bias, as the switches sit in the
section, from a unit AC current at 1 MHz. A 1 mA DC probe current failed
the operating point of the on switches at ff and -40 C. Coff and the
capacitor unit are taken at 2 GHz.

Every other part of the cell that meets vss is a high resistance, so the
vss resistor is in series with the shunt arm alone. The reference state's
change includes MS1's on resistance and the off capacitance of the stack.
The shunt and bridge sensitivities are those of the attenuating state,
because dR and dC act only there.

3. Testbench
============

The decks benches/terms_8.sp, terms_4.sp and terms_2.sp place their cell
and give the sizes of its switches and pad units, and share the rest of
the bench in benches/terms.spice: the driver atten_drv from a static state
pin through 1 kohm, the 50 ohm ports, the two perturbations and the lone
devices. atten_8 has atten_8_wells beside it, and the schematic sections
carry their own well diodes. tests/meas/terms_decks.test holds the deck
sizes to the schematics. signoff/records/section_cases.toml holds the 12
cases, and a run of one section over them takes about 3 s on the
schematic and 20 s with the extraction of atten_8.

The fixed wiring of the extracted atten_8 enters dR and dC as the
constants in the following table. `make section-wiring` measures both at
tt, and scripts/section_wiring.tcl derives them.

| Constant | Value | How it is obtained |
|----------|-------|--------------------|
| Rw, shunt arm wiring | 3.10 ohm | DC resistance from a and b tied to vss with MS2 on, extracted less schematic (+3.68 ohm), less a quarter of that of the series path from a to b (+2.33 ohm), bench terms_wiring |
| Cw, across MS1 | 66.7 fF | sum of the extracted capacitors between pieces of nets a and b inside atten_8 |

Rw includes the contacts of the four R2 units (about 1.4 ohm), which sit
beside Cc rather than in series with the whole arm, so the shunt share of
the extracted cell counts them slightly high. Rw and Cw are zero on the
schematic.

The records are made by the following targets. The output of each is
written to build/records as a table (.md) and a list of values (.csv).

| Target | Cases and view | Time |
|--------|----------------|------|
| make section-terms CELL=8 | atten_8 extracted, 12 cases | 20 s |
| make section-terms CELL=8 VIEW=schematic | atten_8 schematic, 12 cases | 3 s |
| make section-terms CELL=4 | atten_4 schematic, 12 cases | 3 s |
| make section-terms CELL=2 | atten_2 schematic, 12 cases | 4 s |
| make section-wiring | terms_wiring, tt, extracted and schematic | 18 s |
| make chain-bits | sparams of the whole chain (extracted core), 12 cases, and scripts/bit_split.tcl | 159 s |

4. 8 dB section, extracted
==========================

The lone devices and the deviations of the non-scaling parts of atten_8
are listed in the following table (run "terms-aefd2f6", extracted with
wire resistance).

| Case              | MS1 on (ohm) | MS2 stack (ohm) | kR     | dR (ohm) | MS1 off (fF) | kC     | dC (fF) |
|-------------------|--------------|-----------------|--------|----------|--------------|--------|---------|
| tt                | 2.212        | 2.764           | 1.0000 | +0.000   | 141.6        | 1.0000 | +0.0    |
| ss_cold           | 2.162        | 2.700           | 1.1110 | -0.714   | 149.9        | 1.1265 | -18.0   |
| ss_hot            | 2.955        | 3.691           | 1.1552 | +0.017   | 158.7        | 1.1265 | -9.2    |
| ff_hot            | 2.433        | 3.040           | 0.8804 | +0.978   | 130.8        | 0.8808 | +14.1   |
| ff_cold           | 1.360        | 1.699           | 0.8471 | -0.169   | 125.4        | 0.8808 | +8.6    |
| ss_hot_plow       | 2.955        | 3.691           | 0.8770 | +1.648   | 159.2        | 0.8808 | +42.4   |
| ff_cold_phigh     | 1.360        | 1.699           | 1.1152 | -1.740   | 125.7        | 1.1265 | -42.3   |
| ff_hot_lowv       | 2.673        | 3.340           | 0.8804 | +1.277   | 130.8        | 0.8808 | +14.1   |
| ss_cold_plow      | 2.162        | 2.700           | 0.8439 | +0.852   | 149.6        | 0.8808 | +32.8   |
| ff_hot_phigh      | 2.433        | 3.040           | 1.1596 | -0.660   | 131.1        | 1.1265 | -36.9   |
| ff_cold_lowv      | 1.516        | 1.894           | 0.8471 | +0.026   | 125.4        | 0.8808 | +8.6    |
| ss_hot_highv_plow | 2.550        | 3.184           | 0.8770 | +1.141   | 159.2        | 0.8808 | +42.4   |

The shares at 1 GHz are given in the following table. At tt the step is
7.992 dB and the added phase +0.09 deg.

| Case              | Step dev. (dB) | Reference | Shunt  | Bridge | Rest   | Phase dev. (deg) | Reference | Shunt | Bridge | Rest  |
|-------------------|----------------|-----------|--------|--------|--------|------------------|-----------|-------|--------|-------|
| ss_cold           | +0.079         | -0.006    | +0.053 | +0.000 | +0.032 | -0.53            | +0.26     | -0.16 | -0.19  | -0.44 |
| ss_hot            | -0.047         | -0.068    | -0.001 | +0.000 | +0.022 | -0.33            | +0.38     | +0.00 | -0.10  | -0.62 |
| ff_hot            | -0.070         | -0.006    | -0.098 | +0.000 | +0.034 | +0.45            | -0.30     | +0.22 | +0.10  | +0.42 |
| ff_cold           | +0.173         | +0.074    | +0.018 | +0.000 | +0.082 | +0.26            | -0.39     | -0.03 | +0.06  | +0.62 |
| ss_hot_plow       | -0.184         | -0.061    | -0.156 | -0.001 | +0.034 | +1.01            | +0.33     | +0.29 | +0.31  | +0.09 |
| ff_cold_phigh     | +0.232         | +0.074    | +0.132 | +0.000 | +0.026 | -1.16            | -0.32     | -0.39 | -0.44  | -0.01 |
| ff_hot_lowv       | -0.116         | -0.021    | -0.126 | +0.000 | +0.031 | +0.50            | -0.26     | +0.30 | +0.10  | +0.36 |
| ss_cold_plow      | -0.004         | -0.002    | -0.088 | -0.001 | +0.086 | +0.84            | +0.20     | +0.16 | +0.23  | +0.25 |
| ff_hot_phigh      | +0.054         | -0.008    | +0.046 | +0.001 | +0.016 | -0.94            | -0.23     | -0.14 | -0.40  | -0.17 |
| ff_cold_lowv      | +0.142         | +0.064    | -0.003 | +0.000 | +0.080 | +0.30            | -0.36     | +0.00 | +0.06  | +0.59 |
| ss_hot_highv_plow | -0.107         | -0.034    | -0.120 | -0.001 | +0.048 | +0.94            | +0.27     | +0.36 | +0.31  | -0.01 |

The shares at 3 GHz are given in the following table. At tt the step is
8.067 dB and the added phase -0.33 deg.

| Case              | Step dev. (dB) | Reference | Shunt  | Bridge | Rest   | Phase dev. (deg) | Reference | Shunt | Bridge | Rest  |
|-------------------|----------------|-----------|--------|--------|--------|------------------|-----------|-------|--------|-------|
| ss_cold           | +0.229         | -0.051    | +0.052 | +0.007 | +0.221 | -1.36            | +0.48     | -0.53 | -0.59  | -0.73 |
| ss_hot            | +0.111         | -0.131    | -0.001 | +0.005 | +0.239 | -0.77            | +0.71     | +0.01 | -0.31  | -1.18 |
| ff_hot            | -0.175         | +0.048    | -0.101 | -0.003 | -0.119 | +1.34            | -0.55     | +0.68 | +0.32  | +0.89 |
| ff_cold           | +0.074         | +0.142    | +0.018 | -0.002 | -0.083 | +0.82            | -0.75     | -0.10 | +0.19  | +1.48 |
| ss_hot_plow       | -0.363         | -0.123    | -0.154 | -0.014 | -0.071 | +2.63            | +0.79     | +0.89 | +0.95  | -0.01 |
| ff_cold_phigh     | +0.441         | +0.132    | +0.126 | +0.008 | +0.176 | -2.96            | -0.76     | -1.25 | -1.40  | +0.45 |
| ff_hot_lowv       | -0.225         | +0.027    | -0.131 | -0.003 | -0.118 | +1.47            | -0.46     | +0.90 | +0.32  | +0.71 |
| ss_cold_plow      | -0.175         | -0.043    | -0.088 | -0.009 | -0.035 | +2.21            | +0.55     | +0.50 | +0.72  | +0.44 |
| ff_hot_phigh      | +0.272         | +0.037    | +0.044 | +0.011 | +0.180 | -2.26            | -0.56     | -0.46 | -1.26  | +0.01 |
| ff_cold_lowv      | +0.040         | +0.128    | -0.003 | -0.002 | -0.084 | +0.92            | -0.68     | +0.02 | +0.19  | +1.39 |
| ss_hot_highv_plow | -0.278         | -0.087    | -0.135 | -0.014 | -0.041 | +2.44            | +0.67     | +1.08 | +0.96  | -0.27 |

|S11| and |S22| of atten_8 alone stay between -13.9 and -14.9 dB in both
states over the 12 cases, worst in the reference state at 3 GHz. On the
schematic (make section-terms CELL=8 VIEW=schematic) the same bench gives
a step of 8.319 dB and an added phase of -5.11 deg at tt and 3 GHz,
because Cc is sized for the extracted cell's wiring.

5. 4 dB and 2 dB sections, schematic
====================================

The shares of atten_4 at 3 GHz are given in the following table (run
"terms-aefd2f6", schematic). Its stack is 5.977 ohm at tt, dR spans -2.47
to +2.75 ohm and dC -37.8 to +37.0 fF over the cases. At tt the step is
3.978 dB and the added phase +0.63 deg.

| Case              | Step dev. (dB) | Reference | Shunt  | Bridge | Rest   | Phase dev. (deg) | Reference | Shunt | Bridge | Rest  |
|-------------------|----------------|-----------|--------|--------|--------|------------------|-----------|-------|--------|-------|
| ss_cold           | +0.016         | -0.025    | +0.012 | +0.000 | +0.030 | -0.33            | +0.81     | -0.06 | -0.11  | -0.98 |
| ss_hot            | -0.096         | -0.085    | -0.016 | +0.000 | +0.006 | -0.04            | +1.03     | +0.06 | -0.02  | -1.10 |
| ff_hot            | -0.032         | -0.003    | -0.050 | +0.000 | +0.021 | +0.32            | -0.89     | +0.08 | +0.07  | +1.07 |
| ff_cold           | +0.171         | +0.074    | +0.026 | +0.000 | +0.072 | +0.03            | -1.07     | -0.07 | +0.01  | +1.15 |
| ss_hot_plow       | -0.102         | -0.076    | -0.068 | +0.000 | +0.043 | +0.71            | +0.70     | +0.13 | +0.18  | -0.29 |
| ff_cold_phigh     | +0.126         | +0.078    | +0.045 | +0.000 | +0.002 | -0.68            | -0.72     | -0.20 | -0.27  | +0.51 |
| ff_hot_lowv       | -0.073         | -0.022    | -0.070 | +0.000 | +0.019 | +0.38            | -0.78     | +0.09 | +0.07  | +1.00 |
| ss_cold_plow      | +0.048         | -0.021    | -0.026 | +0.000 | +0.094 | +0.48            | +0.48     | +0.07 | +0.11  | -0.18 |
| ff_hot_phigh      | -0.031         | -0.004    | -0.004 | +0.001 | -0.024 | -0.32            | -0.54     | +0.01 | -0.19  | +0.40 |
| ff_cold_lowv      | +0.133         | +0.057    | +0.003 | +0.000 | +0.072 | +0.08            | -0.97     | -0.01 | +0.01  | +1.05 |
| ss_hot_highv_plow | -0.042         | -0.048    | -0.041 | +0.000 | +0.047 | +0.62            | +0.54     | +0.09 | +0.18  | -0.19 |

The shares of atten_2 at 3 GHz are given in the following table (run
"terms-aefd2f6", schematic). Its stack is 12.809 ohm at tt, dR spans
-5.28 to +5.90 ohm and dC -42.2 to +40.4 fF. At tt the step is 1.999 dB
and the added phase +0.16 deg.

| Case              | Step dev. (dB) | Reference | Shunt  | Bridge | Rest   | Phase dev. (deg) | Reference | Shunt | Bridge | Rest  |
|-------------------|----------------|-----------|--------|--------|--------|------------------|-----------|-------|--------|-------|
| ss_cold           | +0.025         | -0.017    | +0.002 | +0.000 | +0.040 | -0.20            | +0.89     | -0.04 | -0.04  | -1.01 |
| ss_hot            | -0.041         | -0.065    | -0.002 | +0.000 | +0.026 | -0.09            | +1.05     | +0.02 | -0.02  | -1.14 |
| ff_hot            | -0.040         | -0.008    | -0.021 | +0.000 | -0.011 | +0.21            | -0.94     | +0.02 | +0.03  | +1.11 |
| ff_cold           | +0.086         | +0.056    | +0.011 | +0.000 | +0.019 | +0.08            | -1.06     | -0.05 | +0.01  | +1.19 |
| ss_hot_plow       | -0.074         | -0.053    | -0.024 | +0.000 | +0.002 | +0.31            | +0.27     | +0.01 | +0.06  | -0.03 |
| ff_cold_phigh     | +0.092         | +0.059    | +0.012 | +0.000 | +0.021 | -0.29            | -0.29     | -0.18 | -0.09  | +0.28 |
| ff_hot_lowv       | -0.067         | -0.023    | -0.030 | +0.000 | -0.014 | +0.24            | -0.85     | -0.01 | +0.03  | +1.07 |
| ss_cold_plow      | +0.013         | -0.010    | -0.010 | +0.000 | +0.033 | +0.23            | +0.12     | +0.04 | +0.04  | +0.02 |
| ff_hot_phigh      | -0.007         | -0.013    | -0.001 | +0.000 | +0.006 | -0.13            | -0.16     | +0.01 | -0.07  | +0.10 |
| ff_cold_lowv      | +0.060         | +0.042    | +0.001 | +0.000 | +0.017 | +0.12            | -0.98     | -0.01 | +0.01  | +1.09 |
| ss_hot_highv_plow | -0.036         | -0.031    | -0.015 | +0.000 | +0.010 | +0.26            | +0.14     | +0.04 | +0.06  | +0.02 |

|S11| and |S22| of both sections stay under -18.7 dB in both states.

6. Shunt T bits
===============

The single-bit step errors of the 0.5 and 1 dB bits in the chain,
A(1) - A(0) - 0.5 dB and A(2) - A(0) - 1 dB, are given in dB in the
following table (run "terms-aefd2f6", make chain-bits, shunt T sections
schematic in the extracted core). Their added phase stays within 1.2 deg.

| Case              | 0.5 dB, 1 GHz | 2 GHz  | 3 GHz  | 1 dB, 1 GHz | 2 GHz  | 3 GHz  |
|-------------------|---------------|--------|--------|-------------|--------|--------|
| tt                | -0.019        | -0.089 | -0.106 | -0.002      | -0.141 | -0.222 |
| ss_cold           | -0.069        | -0.139 | -0.153 | -0.103      | -0.246 | -0.322 |
| ss_hot            | -0.085        | -0.156 | -0.173 | -0.134      | -0.278 | -0.356 |
| ff_hot            | +0.047        | -0.019 | -0.039 | +0.129      | -0.002 | -0.085 |
| ff_cold           | +0.068        | +0.002 | -0.014 | +0.168      | +0.039 | -0.042 |
| ss_hot_plow       | +0.038        | -0.045 | -0.060 | +0.107      | -0.066 | -0.156 |
| ff_cold_phigh     | -0.063        | -0.117 | -0.132 | -0.090      | -0.201 | -0.271 |
| ff_hot_lowv       | +0.046        | -0.024 | -0.046 | +0.128      | -0.005 | -0.091 |
| ss_cold_plow      | +0.059        | -0.026 | -0.040 | +0.150      | -0.021 | -0.110 |
| ff_hot_phigh      | -0.077        | -0.133 | -0.152 | -0.116      | -0.229 | -0.302 |
| ff_cold_lowv      | +0.068        | +0.000 | -0.017 | +0.168      | +0.035 | -0.048 |
| ss_hot_highv_plow | +0.041        | -0.038 | -0.050 | +0.107      | -0.061 | -0.148 |

7. Chain by bit
===============

The single-bit step errors e (dB) and added phases p (deg) of the six bits
at 3 GHz are given in the following table (run "terms-aefd2f6", make
chain-bits, extracted core). The script also prints them at 1 and 2 GHz.

| Case              | e0.5   | e1     | e2     | e4     | e8     | e16    | p0.5  | p1    | p2    | p4    | p8    | p16   |
|-------------------|--------|--------|--------|--------|--------|--------|-------|-------|-------|-------|-------|-------|
| tt                | -0.106 | -0.222 | -0.027 | -0.005 | +0.025 | +0.099 | +0.05 | +0.09 | +0.25 | +0.18 | +0.34 | -0.55 |
| ss_cold           | -0.153 | -0.322 | +0.035 | +0.042 | +0.289 | +0.615 | +0.08 | +0.12 | -0.07 | +0.30 | -0.51 | -3.44 |
| ss_hot            | -0.173 | -0.356 | -0.024 | -0.066 | +0.178 | +0.368 | +0.24 | +0.35 | -0.16 | +0.66 | +0.27 | -2.19 |
| ff_hot            | -0.039 | -0.085 | -0.087 | -0.066 | -0.169 | -0.285 | +0.03 | +0.06 | +0.46 | +0.06 | +1.08 | +2.38 |
| ff_cold           | -0.014 | -0.042 | +0.032 | +0.135 | +0.049 | +0.212 | -0.15 | -0.25 | +0.45 | -0.42 | +0.41 | +1.17 |
| ss_hot_plow       | -0.060 | -0.156 | -0.141 | -0.132 | -0.350 | -0.697 | +0.17 | +0.42 | +0.55 | +0.32 | +2.44 | +4.71 |
| ff_cold_phigh     | -0.132 | -0.271 | +0.091 | +0.134 | +0.444 | +1.017 | -0.08 | -0.23 | +0.03 | +0.04 | -2.06 | -6.36 |
| ff_hot_lowv       | -0.046 | -0.091 | -0.116 | -0.109 | -0.215 | -0.390 | +0.08 | +0.13 | +0.49 | +0.13 | +1.20 | +2.63 |
| ss_cold_plow      | -0.040 | -0.110 | -0.060 | +0.013 | -0.188 | -0.321 | +0.03 | +0.16 | +0.48 | -0.08 | +1.83 | +3.56 |
| ff_hot_phigh      | -0.152 | -0.302 | -0.009 | -0.022 | +0.291 | +0.662 | +0.09 | +0.04 | +0.11 | +0.43 | -1.37 | -4.98 |
| ff_cold_lowv      | -0.017 | -0.048 | +0.003 | +0.094 | +0.018 | +0.136 | -0.12 | -0.18 | +0.48 | -0.34 | +0.51 | +1.39 |
| ss_hot_highv_plow | -0.050 | -0.148 | -0.097 | -0.070 | -0.277 | -0.515 | +0.08 | +0.32 | +0.49 | +0.21 | +2.31 | +4.31 |

The chain's rms_error and added_phase, as scripts/sparams_post.tcl gives
them, are set against their single-bit sums in the following table. For
rms_error the table gives the band point where it is worst, the RMS of the
63 states built by adding their bits' errors (Sum), the bit whose removal
from that sum lowers it most, and the sum without it. For added_phase it
gives the state and band point where it is worst and the sum of that
state's single-bit phases.

| Case              | RMS (dB) | GHz | Sum (dB) | Bit | Without (dB) | Phase (deg) | GHz | State | Sum (deg) |
|-------------------|----------|-----|----------|-----|--------------|-------------|-----|-------|-----------|
| tt                | 0.147    | 3   | 0.179    | 1   | 0.076        | +1.51       | 1.3 | 47    | +2.55     |
| ss_cold           | 0.485    | 3   | 0.464    | 16  | 0.239        | -4.76       | 3   | 52    | -4.02     |
| ss_hot            | 0.310    | 1.4 | 0.345    | 1   | 0.240        | -2.79       | 2.8 | 48    | -2.04     |
| ff_hot            | 0.380    | 3   | 0.411    | 16  | 0.251        | +3.44       | 2.7 | 61    | +4.25     |
| ff_cold           | 0.427    | 1   | 0.579    | 16  | 0.403        | +1.55       | 1.9 | 53    | +2.60     |
| ss_hot_plow       | 0.820    | 3   | 0.878    | 16  | 0.476        | +8.01       | 3   | 63    | +8.61     |
| ff_cold_phigh     | 0.921    | 3   | 0.872    | 16  | 0.313        | -9.24       | 3   | 52    | -8.39     |
| ff_hot_lowv       | 0.510    | 3   | 0.544    | 16  | 0.324        | +3.90       | 2.9 | 61    | +4.62     |
| ss_cold_plow      | 0.347    | 3   | 0.408    | 16  | 0.226        | +5.70       | 3   | 55    | +6.06     |
| ff_hot_phigh      | 0.499    | 3   | 0.466    | 16  | 0.245        | -6.99       | 3   | 52    | -6.24     |
| ff_cold_lowv      | 0.341    | 1   | 0.498    | 16  | 0.356        | +1.83       | 2   | 53    | +2.94     |
| ss_hot_highv_plow | 0.606    | 3   | 0.662    | 16  | 0.367        | +7.25       | 3   | 63    | +7.72     |

The single-bit sums follow the chain within 0.1 dB and 1 deg where the
worst point lies at 2.7 to 3 GHz, and overstate rms_error by up to 0.16 dB
where it lies at 1 GHz (ff_cold, ff_cold_lowv). Each run of signoff sim extracts atten_8 afresh, and the
extraction varies from run to run (doc/failures.rst section 10), so chain
figures at the corners move by a few hundredths between runs (added_phase
at ss_cold 4.76 deg here, 4.80 deg in an earlier run of the same tree).

8. Findings
===========

At every crossing the 16 dB bit, two atten_8 sections, sets both rows,
and the 8 dB bit comes second. Without the 16 dB bit the single-bit sum of
ff_cold_phigh falls from 0.872 to 0.313 dB and that of ss_hot_plow from
0.878 to 0.476 dB, and the worst added phase of ff_cold_phigh (-9.24 deg,
state 52) is mostly the 16 dB bit's -6.36 deg and the 8 dB bit's -2.06
deg. The 16 dB bit errs about twice as much as the 8 dB bit, and the 8 dB
bit's deviation from tt in the chain is within 0.025 dB of that of atten_8
alone at ss_hot_plow and ff_cold_phigh at 1 and 3 GHz, so the split of
atten_8 accounts for the crossing rows. The 4 and 2 dB bits err by at
most 0.16 dB and 0.9 deg at the crossings.

At 1 GHz the resistance of atten_8's shunt arm gives most of its step
deviation at the crossings (0.12 to 0.16 dB of 0.11 to 0.23 dB at
ss_hot_plow, ff_cold_phigh, ff_hot_lowv and ss_hot_highv_plow), and the
reference state's loss most of the rest. At 3 GHz the shunt share stays at
0.13 to 0.15 dB while the reference share and the rest grow, so at
ff_cold_phigh the 0.441 dB splits into 0.132 dB of reference loss, 0.126
dB of shunt arm and 0.176 dB of rest. About 78% of dR at the crossings is
the stack's on resistance and 22% the wiring. The bridge term moves the
step by at most 0.014 dB.

The added phase of atten_8 at 3 GHz splits into three shares of similar
size where the MOS and the passives move apart. At ff_cold_phigh the
-2.96 deg is -1.40 deg of bridge, -1.25 deg of shunt arm and -0.76 deg of
reference state, and at ss_hot_plow the +2.63 deg is +0.95, +0.89 and
+0.79 deg. MS1's off capacitance makes about 80% of dC and the fixed
wiring across it the rest. At those five crossings (ss_hot_plow,
ff_cold_phigh, ss_cold_plow, ff_hot_phigh, ss_hot_highv_plow) the rest of
the phase is at most 0.45 deg. Where the two move together (the five
corners, ff_hot_lowv and ff_cold_lowv) the reference share and the rest
are of opposite sign in every section, and in atten_4 and atten_2 they
nearly cancel.

The shunt T bits follow the resistor corner, because their pad sets their
step against Z0 alone. With the resistors high (ss_cold, ss_hot,
ff_cold_phigh, ff_hot_phigh) the 1 dB bit falls 0.27 to 0.36 dB short at
3 GHz, and with them low it lies within 0.16 dB. They set rms_error at tt
and ss_hot. At ff_cold_phigh and ff_hot_phigh they err by -0.27 and -0.30
dB at 3 GHz, opposite in sign to the 16 dB bit.

9. Match of the 16 dB pair
==========================

The 16 dB bit is two atten_8 joined by a 0.5 nH link. `make section-pair`
runs that pair alone between 50 ohm ports at the 12 cases and gives the
worst \|S11\| and \|S22\| from 1 to 3 GHz in each state (run
"pair-5813afd", extracted atten_8). The figures are listed in the
following table.

| Case | S11 ref (dB) | S22 ref (dB) | S11 att (dB) | S22 att (dB) | Step at 3 GHz (dB) |
|------|--------------|--------------|--------------|--------------|--------------------|
| tt | -11.76 | -11.79 | -15.23 | -15.44 | 16.09 |
| ss_cold | -11.36 | -11.38 | -14.27 | -14.45 | 16.60 |
| ss_hot | -11.38 | -11.41 | -14.05 | -14.22 | 16.36 |
| ff_hot | -12.29 | -12.32 | -15.78 | -16.02 | 15.68 |
| ff_cold | -12.22 | -12.24 | -15.34 | -15.57 | 16.16 |
| ss_hot_plow | -11.27 | -11.31 | -15.27 | -15.54 | 15.28 |
| ff_cold_phigh | -12.25 | -12.27 | -14.69 | -14.85 | 17.04 |
| ff_hot_lowv | -12.26 | -12.29 | -15.82 | -16.06 | 15.58 |
| ss_cold_plow | -11.27 | -11.30 | -15.00 | -15.25 | 15.65 |
| ff_hot_phigh | -12.34 | -12.37 | -14.52 | -14.67 | 16.69 |
| ff_cold_lowv | -12.19 | -12.21 | -15.36 | -15.60 | 16.09 |
| ss_hot_highv_plow | -11.28 | -11.31 | -15.21 | -15.48 | 15.46 |

The reference state sets the pair's match, from the port capacitance of
the two sections against their on resistance in series. In the chain the
inductor before the 16 dB bit and the output inductor after it take most
of that back, and atten_8 alone stays between -13.89 and -14.86 dB in
both states (make section-terms CELL=8, run "terms-1c94606").

10. Structures tried
====================

The structures that pair like with like in atten_8, and the drawn cell of
the chosen one, are recorded as attempts 4 to 9 in doc/failures.rst
(sections 16 to 20). The drawn cell cut the spread of the step over the
12 cases from 0.81 to 0.26 dB and that of the added phase from 5.77 to
2.04 degrees at 3 GHz, but its reference loss and phase offset put the
chain over its insertion loss and added phase limits at the five corners,
so the cell of section 4 stands for the 8 dB bit. The structure went into
the 16 dB bit alone, as the cell of section 11.

11. Tracking section of the 16 dB bit
=====================================

The 16 dB bit is two copies of atten_8t, the structure of attempt 8 with
the widths centred on the chain (MS1 208 um, MS3A and MS3B 165 um, MCA
and MCB 375 um, R1 0.52 um, R2 1.06 um, CC 2.0 um). Its terms come from
`make section-wiring CELL=8t` and `make section-terms CELL=8t`, which add
two shares to those of section 2. The series share is the balance
switches' on resistance, measured by a step of the cell's vdd pin, which
feeds only their gates, and it is given for the step alone. The port
share is the capacitance of MCA over MPA with the port wiring, against
kC. The figures below are of one run of those targets on commit b35a884
with the final sizes (run "terms8t-b35a884"), and the full tables are in
build/records/terms_8t_extracted.md and terms_8t_schematic.md.

The drawn wiring of the extraction is 4.50 ohm in the shunt arm, 3.11 ohm
in each series arm, 42.5 fF across MS1 and 69.1 fF at each port. At tt it
adds 0.279 dB of reference loss at 2 GHz and -0.10 degrees of added phase
at 3 GHz to the schematic, against an aim of 0.15 dB and 2 degrees.

The spread of the section's step and added phase at 3 GHz over the 12
cases is given in the following table, beside atten_8 (section 4).

| Section | View | Step at 3 GHz (dB) | Step spread (dB) | Added phase at 3 GHz (deg) | Phase spread (deg) |
|---------|------|--------------------|------------------|----------------------------|--------------------|
| atten_8t | schematic | 8.033 to 8.146 | 0.113 | -1.31 to -0.30 | 1.01 |
| atten_8t | extracted | 8.048 to 8.273 | 0.225 | -1.60 to -0.40 | 1.20 |
| atten_8 | extracted | see section 4 | 0.81 | see section 4 | 5.77 |

At ss_hot_plow and ff_cold_phigh the series share (+0.467 and -0.487 dB)
cancels most of the shunt and reference shares of the step, and the port
share (-2.94 and +3.30 degrees) most of the shunt share of the phase,
which is what the structure was built for. atten_8t's worst match alone
is -10.74 dB (ss_hot_plow, reference state, 3 GHz), which the inductors
around the bit take back in the chain (doc/failures.rst section 22). The
solver scatter of doc/failures.rst section 27 is about 0.08 degrees in
these figures.

The chain split by bit was run again with the tracking bit in place
(`make chain-bits`, run "bits-8e6d4c0", extracted core). The 16 dB bit's
single-bit error at 3 GHz now lies between +0.15 and +0.60 dB and -2.02
and +0.25 degrees over the 12 cases, against +1.02 dB and -6.4 degrees at
ff_cold_phigh before, and at the three worst crossings the 8 dB bit,
which keeps the plain structure, leads both rows. The figures at 3 GHz
are given in the following table.

| Case | RMS (dB) | Largest bit | e8 (dB) | e16 (dB) | Added phase (deg) | p8 (deg) | p16 (deg) |
|------|----------|-------------|---------|----------|-------------------|----------|-----------|
| ss_hot_plow | 0.340 | 8 | -0.369 | +0.269 | +3.22 | +2.12 | -0.09 |
| ff_cold_phigh | 0.449 | 8 | +0.399 | +0.251 | -4.47 | -2.39 | -1.36 |
| ss_hot_highv_plow | 0.251 | 8 | -0.291 | +0.228 | +2.88 | +1.94 | -0.29 |
| ff_hot_phigh | 0.335 | 16 | +0.255 | +0.368 | -4.03 | -1.66 | -1.62 |
| ss_hot | 0.388 | 16 | +0.133 | +0.601 | -3.15 | +0.17 | -2.02 |
| ff_cold | 0.453 | 16 | +0.059 | +0.153 | -1.28 | -0.11 | +0.13 |

The RMS error and added phase columns are the chain's worst over 1 to
3 GHz, and "Largest bit" is the bit whose removal cuts the summed RMS
error the most. At ff_cold and ff_cold_lowv the RMS error peaks at 1 GHz,
where every bit's step runs high with the low passives (at ff_cold from
+0.08 dB for the 0.5 dB bit to +0.26 dB for the 16 dB bit).

