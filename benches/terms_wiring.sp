terms_wiring: DC resistance of the shunt and series paths of atten_8
* ==========================================================================
* terms_wiring.sp   atten_8 shunt and series paths at DC, 1 mA
* ==========================================================================

.include ../spice/atten_8_wells.spice

.param vdd=1.8
Vsupply vdd 0 {vdd}

* Attenuating state, a and b tied, into the shunt arm
Xshunt a_shunt a_shunt vdd 0 vdd 0 b1s b2as b2bs dnws atten_8
Xshunt_wells b1s b2as b2bs dnws 0 atten_8_wells
Ishunt 0 a_shunt dc 1m

* Both switches off, a to b through R1A and R1B
Xseries a_series 0 0 0 vdd 0 b1r b2ar b2br dnwr atten_8
Xseries_wells b1r b2ar b2br dnwr 0 atten_8_wells
Iseries 0 a_series dc 1m

.control
op
let shunt_path_ohm = v(a_shunt)/1e-3
let series_path_ohm = v(a_series)/1e-3
print shunt_path_ohm series_path_ohm
.endc

.end
