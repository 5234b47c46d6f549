* ==========================================================================
* terms.spice   switched T section terms, shared bench body
* ==========================================================================

* The including deck places the section as Xdut between a and b, with its
* vss pin on vss_cell, and gives the sizes of its devices as parameters.

.param vdd=1.8
.param state=0
.param shunt_extra=0
.param bridge_extra=0

* Supply, and D from a static source through 1 kohm
Vsupply vdd 0 {vdd}
Vbit p 0 {vdd*state}
Rbit p d 1k
Xdriver d vc vcn vdd 0 atten_drv

* Perturbations
* Unperturbed, the vss resistor is 1 uohm, because ngspice warns of a zero
* resistor and makes it 1e-12 ohm.
Rshunt_extra vss_cell 0 {1u + shunt_extra}
Cbridge_extra a b {bridge_extra}

* 50 ohm ports
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 b 0 dc 0 ac 1 portnum 2 z0 50

* ==========================================================================
* Lone devices
* ==========================================================================

* Each switch has its gate on its RG and its body on its RB, as in the
* cell. With the gates tied straight to vdd the operating point fails gmin
* stepping at ff and -40 C.
.subckt terms_switch d g s width=1 fingers=1 gate_l=1 body_l=1
Xdevice d gate s body sky130_fd_pr__nfet_01v8 L=0.15 W={width} nf={fingers}
+ ad={int((fingers+1)/2)*width/fingers*0.29} as={int((fingers+2)/2)*width/fingers*0.29}
+ pd={2*int((fingers+1)/2)*(width/fingers+0.29)} ps={2*int((fingers+2)/2)*(width/fingers+0.29)}
+ nrd={0.29/width} nrs={0.29/width} sa=0 sb=0 sd=0
Xgate g gate 0 sky130_fd_pr__res_high_po W=0.35 L={gate_l}
Xbody 0 body 0 sky130_fd_pr__res_high_po W=0.35 L={body_l}
.ends terms_switch

* MS1 on
Xon_ms1 on_ms1 vdd 0 terms_switch width={ms1_w} fingers={ms1_nf} gate_l={rg1_l} body_l={rb1_l}
Ion_ms1 0 on_ms1 dc 0 ac 1

* MS2 stack on
Xon_ms2a on_ms2 vdd on_mid terms_switch width={ms2_w} fingers={ms2_nf} gate_l={rg2_l} body_l={rb2_l}
Xon_ms2b on_mid vdd 0 terms_switch width={ms2_w} fingers={ms2_nf} gate_l={rg2_l} body_l={rb2_l}
Ion_ms2 0 on_ms2 dc 0 ac 1

* MS1 off
Xoff_ms1 off_a 0 off_b terms_switch width={ms1_w} fingers={ms1_nf} gate_l={rg1_l} body_l={rb1_l}
Voff_a off_a 0 dc 0 ac 1
Voff_b off_b 0 dc 0

* R2 unit and CC
Xunit_r2 unit_r2 0 0 sky130_fd_pr__res_high_po W={r2_w} L={r2_l}
Iunit_r2 0 unit_r2 dc 0 ac 1
Xunit_cc unit_cc 0 sky130_fd_pr__cap_mim_m3_1 W={cc_w} L={cc_l}
Vunit_cc unit_cc 0 dc 0 ac 1

* ==========================================================================
* Runs
* ==========================================================================

.control
let deg = 180/pi

* Reference and attenuating states
alterparam state = 0
reset
sp lin 3 1e9 3e9
set reference = $curplot

alterparam state = 1
reset
sp lin 3 1e9 3e9
set attenuating = $curplot

* Perturbations, attenuating state
alterparam shunt_extra = 0.5
reset
sp lin 3 1e9 3e9
set shunt_run = $curplot

alterparam shunt_extra = 0
alterparam bridge_extra = 10f
reset
sp lin 3 1e9 3e9
set bridge_run = $curplot

* Lone devices
* The resistances are the real parts of the node voltages for a unit AC
* current at 1 MHz, at zero bias as in the section. A 1 mA DC probe current
* failed the operating point of the on switches at ff and -40 C.
ac lin 1 1e6 1e6
let ron_ms1_ohm = real(v(on_ms1))
let rsw_ms2_ohm = real(v(on_ms2))
let r2_unit_ohm = real(v(unit_r2))
print ron_ms1_ohm rsw_ms2_ohm r2_unit_ohm

ac lin 1 2e9 2e9
let coff_ms1_ff = 1e15*imag(i(voff_b))/(2*pi*2e9)
let cc_unit_ff = -1e15*imag(i(vunit_cc))/(2*pi*2e9)
print coff_ms1_ff cc_unit_ff

* Figures at 1, 2 and 3 GHz
let reference_s21 = {$reference}.s_2_1
let attenuating_s21 = {$attenuating}.s_2_1
let step = db(reference_s21) - db(attenuating_s21)
let phase = deg*ph(attenuating_s21/reference_s21)
let il_ref = -db(reference_s21)
let phase_ref = deg*ph(reference_s21)
let s11_ref = db({$reference}.s_1_1)
let s11_att = db({$attenuating}.s_1_1)
let s22_ref = db({$reference}.s_2_2)
let s22_att = db({$attenuating}.s_2_2)
let dstep_dr = (db(attenuating_s21) - db({$shunt_run}.s_2_1))/0.5
let dphase_dr = deg*ph({$shunt_run}.s_2_1/attenuating_s21)/0.5
let dstep_dc = (db(attenuating_s21) - db({$bridge_run}.s_2_1))/10
let dphase_dc = deg*ph({$bridge_run}.s_2_1/attenuating_s21)/10

let point = 0
foreach band 1ghz 2ghz 3ghz
  let step_db_$band = step[point]
  let phase_deg_$band = phase[point]
  let il_ref_db_$band = il_ref[point]
  let phase_ref_deg_$band = phase_ref[point]
  let s11_ref_db_$band = s11_ref[point]
  let s11_att_db_$band = s11_att[point]
  let s22_ref_db_$band = s22_ref[point]
  let s22_att_db_$band = s22_att[point]
  let dstep_dr_db_ohm_$band = dstep_dr[point]
  let dphase_dr_deg_ohm_$band = dphase_dr[point]
  let dstep_dc_db_ff_$band = dstep_dc[point]
  let dphase_dc_deg_ff_$band = dphase_dc[point]
  print step_db_$band phase_deg_$band il_ref_db_$band phase_ref_deg_$band
  print s11_ref_db_$band s11_att_db_$band s22_ref_db_$band s22_att_db_$band
  print dstep_dr_db_ohm_$band dphase_dr_deg_ohm_$band dstep_dc_db_ff_$band dphase_dc_deg_ff_$band
  let point = point + 1
end
.endc
