terms_8t: atten_8t alone, terms of its step and added phase at 1, 2 and 3 GHz
* ==========================================================================
* terms_8t.sp   atten_8t between 50 ohm ports, with lone devices
* ==========================================================================

.include ../spice/atten_8t_wells.spice

* Sparse solver, not KLU. With KLU the S-parameters of this cell moved by
* up to 0.0008 dB and 0.02 deg when unrelated circuits were added to the
* deck, and with the sparse solver they did not.
.option sparse

* Sizes of xschem/atten_8t.sch
.param ms1_w=208 ms1_nf=4 rg1_l=2.25 rb1_l=20.56
+ ms2_w=240 ms2_nf=4 rg2_l=2.25 rb2_l=20.56
+ r1_w=5.73 r1_l=0.52 r2_w=5.73 r2_l=1.06 cc_w=2.0 cc_l=2.0
+ ms3_w=165 ms3_nf=2 rg3_l=20.56 rb3_l=20.56
+ mc_w=375 mc_nf=8 rgm_l=20.56 mp_w=100 mp_nf=2 rgp_l=2.25 rbp_l=20.56

* The cell's vdd pin feeds only the gates of MS3A and MS3B and, through
* RDNW, the deep n-well. A step on it moves the balance switches, and a DC
* current into dnw holds the well where it was.
.param balance_step=-0.1
.param balance_on=0
.param dnw_hold=0
.param port_extra=0

Vbalance vdd_cell vdd dc {balance_step*balance_on}
Xdut a b vc vcn vdd_cell vss_cell b1 b2a b2b b3 bpa bpb dnw atten_8t
Xwells b1 b2a b2b b3 bpa bpb dnw vss_cell atten_8t_wells
Idnw_hold 0 dnw dc {dnw_hold}

* MPA and MPB return to vss as the shunt arm does, so the vss resistor of
* terms.spice also sits under the port capacitors. Against their reactance
* of some hundred ohms its 0.5 ohm is negligible.
.include terms.spice

* Port perturbation
Cport_a a 0 {port_extra}
Cport_b b 0 {port_extra}

* ==========================================================================
* Lone devices of the tracking structure
* ==========================================================================

* MS3 on, at the cell's gate drive and at the step
Xon_ms3 on_ms3 vdd 0 terms_switch width={ms3_w} fingers={ms3_nf} gate_l={rg3_l} body_l={rb3_l}
Ion_ms3 0 on_ms3 dc 0 ac 1
Vgate_step gate_step vdd dc {balance_step}
Xstep_ms3 step_ms3 gate_step 0 terms_switch width={ms3_w} fingers={ms3_nf} gate_l={rg3_l} body_l={rb3_l}
Istep_ms3 0 step_ms3 dc 0 ac 1

* R1 unit
Xunit_r1 unit_r1 0 0 sky130_fd_pr__res_high_po W={r1_w} L={r1_l}
Iunit_r1 0 unit_r1 dc 0 ac 1

* MCA off over MPA on, as a port sees them in the attenuating state
Xport_mc mos_port 0 mos_mid terms_switch width={mc_w} fingers={mc_nf} gate_l={rgm_l} body_l={rbp_l}
Xport_mp mos_mid vdd 0 terms_switch width={mp_w} fingers={mp_nf} gate_l={rgp_l} body_l={rbp_l}
Vmos_port mos_port 0 dc 0 ac 1

* ==========================================================================
* Runs of the tracking structure
* ==========================================================================

* This block runs after the one of terms.spice, whose plots it reads. That
* block leaves the attenuating state set with the 10 fF bridge.
.control

* Deep n-well held at the gate step
* A well left to follow the vdd pin moves every well junction, which put
* the step sensitivity 3.6% high at 3 GHz against 0.2 ohm in series with
* MS3A and MS3B in a copy of the schematic netlist. Held, the two agree
* within 0.4%, and the gate step reads 2 to 5% low on the extracted cell.
alterparam bridge_extra = 0
reset
op
let dnw_v = v(dnw)
set dnw_nominal = $&dnw_v
alterparam balance_on = 1
reset
op
let dnw_v = v(dnw)
set dnw_stepped = $&dnw_v
alterparam dnw_hold = 1u
reset
op
let hold = 1u*($dnw_nominal - $dnw_stepped)/(v(dnw) - $dnw_stepped)
alterparam dnw_hold = $&hold

* Perturbations, attenuating state
reset
sp lin 3 1e9 3e9
set series_run = $curplot

alterparam balance_on = 0
alterparam dnw_hold = 0
alterparam port_extra = 10f
reset
sp lin 3 1e9 3e9
set port_run = $curplot

* Lone devices
ac lin 1 2e9 2e9
let cport_mos_ff = -1e15*imag(i(vmos_port))/(2*pi*2e9)
print cport_mos_ff

ac lin 1 1e6 1e6
let ron_ms3_ohm = real(v(on_ms3))
let ron_ms3_step_ohm = real(v(step_ms3))
let r1_unit_ohm = real(v(unit_r1))
print ron_ms3_ohm ron_ms3_step_ohm r1_unit_ohm
let balance_ohm = ron_ms3_step_ohm - ron_ms3_ohm

* Sensitivities at 1, 2 and 3 GHz, per ohm in each series arm and per fF
* at each port
* The series arms get no phase sensitivity, because the gate step also
* moves the gate capacitance of MS3. On the extracted cell at tt it gave
* +0.15 deg/ohm at 3 GHz, where 0.2 ohm in series with the switches gave
* -0.003 to -0.03 deg/ohm, depending on the side it was put on.
let deg = 180/pi
let attenuating_s21 = {$attenuating}.s_2_1
let dstep_drs = (db(attenuating_s21) - db({$series_run}.s_2_1))/balance_ohm
let dstep_dcp = (db(attenuating_s21) - db({$port_run}.s_2_1))/10
let dphase_dcp = deg*ph({$port_run}.s_2_1/attenuating_s21)/10

let point = 0
foreach band 1ghz 2ghz 3ghz
  let dstep_drs_db_ohm_$band = dstep_drs[point]
  let dstep_dcp_db_ff_$band = dstep_dcp[point]
  let dphase_dcp_deg_ff_$band = dphase_dcp[point]
  print dstep_drs_db_ohm_$band dstep_dcp_db_ff_$band dphase_dcp_deg_ff_$band
  let point = point + 1
end
.endc

.end
