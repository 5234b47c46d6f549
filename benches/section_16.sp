section_16: the 16 dB bit, two tracking sections and their link, step at 2 GHz
* ==========================================================================
* section_16.sp   atten_16 alone, attenuating minus reference at 2 GHz
* ==========================================================================

.include ../spice/atten_ind.spice
.include ../spice/atten_16.spice

.param vdd=1.8
.param state=0

Vsupply vdd 0 {vdd}
Vbit p 0 {vdd*state}
Rbit p d 1k

Xdut a b d vdd 0 atten_16

* 50 ohm ports
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 b 0 dc 0 ac 1 portnum 2 z0 50

.control
alterparam state = 0
reset
sp lin 3 1e9 3e9
let pair_loss_db = -db(s_2_1[1])
set reference = $curplot

* Step at 2 GHz, added phase at 3 GHz
alterparam state = 1
reset
sp lin 3 1e9 3e9
let pair_step_db = -db(s_2_1[1]) - {$reference}.pair_loss_db
let pair_phase_deg = (cph(s_2_1[2]) - cph({$reference}.s_2_1[2])) * 180 / pi
print {$reference}.pair_loss_db pair_step_db pair_phase_deg
.endc

.end
