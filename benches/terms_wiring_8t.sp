terms_wiring_8t: DC paths of atten_8t, and its reference loss and added phase between 50 ohm ports
* ==========================================================================
* terms_wiring_8t.sp   atten_8t paths at DC, and both states at 1 to 3 GHz
* ==========================================================================

.include ../spice/atten_8t_wells.spice

* Sparse solver, not KLU. With KLU the S-parameters of this cell moved by
* up to 0.0008 dB and 0.02 deg when unrelated circuits were added to the
* deck, and with the sparse solver they did not.
.option sparse

.param vdd=1.8
.param state=0
Vsupply vdd 0 {vdd}

* Attenuating state, a and b tied, into the shunt arm
Xshunt a_shunt a_shunt vdd 0 vdd 0 b1s b2as b2bs b3s bpas bpbs dnws atten_8t
Xshunt_wells b1s b2as b2bs b3s bpas bpbs dnws 0 atten_8t_wells
Ishunt 0 a_shunt dc 1m

* MS1 and the stack off, a to b through both series arms
Xseries a_series 0 0 0 vdd 0 b1r b2ar b2br b3r bpar bpbr dnwr atten_8t
Xseries_wells b1r b2ar b2br b3r bpar bpbr dnwr 0 atten_8t_wells
Iseries 0 a_series dc 1m

* Between 50 ohm ports, driven as in terms.spice
Vbit p 0 {vdd*state}
Rbit p d 1k
Xdriver d vc vcn vdd 0 atten_drv
Xdut a b vc vcn vdd 0 b1 b2a b2b b3 bpa bpb dnw atten_8t
Xwells b1 b2a b2b b3 bpa bpb dnw 0 atten_8t_wells
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 b 0 dc 0 ac 1 portnum 2 z0 50

.control
let deg = 180/pi

op
let shunt_path_ohm = v(a_shunt)/1e-3
let series_path_ohm = v(a_series)/1e-3
print shunt_path_ohm series_path_ohm

alterparam state = 0
reset
sp lin 3 1e9 3e9
set reference = $curplot

alterparam state = 1
reset
sp lin 3 1e9 3e9

let il_ref = -db({$reference}.s_2_1)
let phase = deg*ph(s_2_1/{$reference}.s_2_1)
let point = 0
foreach band 1ghz 2ghz 3ghz
  let il_ref_db_$band = il_ref[point]
  let phase_deg_$band = phase[point]
  print il_ref_db_$band phase_deg_$band
  let point = point + 1
end
.endc

.end
