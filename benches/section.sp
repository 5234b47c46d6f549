section: one 8 dB section between 50 ohm ports, step at 2 GHz
* ==========================================================================
* section.sp   atten_8 alone, attenuating minus reference at 2 GHz
* ==========================================================================

.include ../spice/atten_8_wells.spice

.param vdd=1.8
.param state=0

* Supply, and D from a static source through 1 kohm
Vsupply vdd 0 {vdd}
Vbit p 0 {vdd*state}
Rbit p d 1k
Xdriver d vc vcn vdd 0 atten_drv

Xdut a b vc vcn vdd 0 b1 b2a b2b dnw atten_8
Xwells b1 b2a b2b dnw 0 atten_8_wells

* 50 ohm ports
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 b 0 dc 0 ac 1 portnum 2 z0 50

.control
alterparam state = 0
reset
sp lin 1 2e9 2e9
set reference = $curplot
let il_ref_db = -db(s_2_1)

alterparam state = 1
reset
sp lin 1 2e9 2e9
let il_att_db = -db(s_2_1)
let step_db = il_att_db - {$reference}.il_ref_db

print {$reference}.il_ref_db
print il_att_db
print step_db
.endc

.end
