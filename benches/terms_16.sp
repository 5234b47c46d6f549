terms_16: the 16 dB pair with its link, match of both states at 1 to 3 GHz
* ==========================================================================
* terms_16.sp   atten_16 between 50 ohm ports, worst match
* ==========================================================================

.include ../spice/atten_ind.spice
.include ../spice/atten_16.spice

.param vdd=1.8
.param state=0

Vsupply vdd 0 {vdd}
Vbit p 0 {vdd*state}
Rbit p d 1k

Xdut a b d vdd 0 atten_16

Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 b 0 dc 0 ac 1 portnum 2 z0 50

.control
alterparam state = 0
reset
sp lin 9 1e9 3e9
set reference = $curplot

alterparam state = 1
reset
sp lin 9 1e9 3e9

let pair_s11_ref_db = vecmax(db({$reference}.s_1_1))
let pair_s22_ref_db = vecmax(db({$reference}.s_2_2))
let pair_s11_att_db = vecmax(db(s_1_1))
let pair_s22_att_db = vecmax(db(s_2_2))
let pair_step_db = db({$reference}.s_2_1[8]) - db(s_2_1[8])
print pair_s11_ref_db pair_s22_ref_db pair_s11_att_db pair_s22_att_db pair_step_db
.endc

.end
