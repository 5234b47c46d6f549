iq: quiescent supply current in states 0 and 63
* ==========================================================================
* iq.sp   static supply current, states 0 and 63
* ==========================================================================

.include ../spice/atten_top.spice

* Gear is used because trapezoidal steps at ss_hot never settle here and
* the 2 us run takes more than ten minutes.
.options method=gear

.param vdd=1.8
.param state=0

* Supply and state pins
Vsupply vdd 0 {vdd}
.include state_pins.spice

Xdut in out d0 d1 d2 d3 d4 d5 vdd 0 atten_top

* 50 ohm source and load, no carrier
Vsource src 0 0
Rsource src in  50
Rload   out 0   50

.control
set num_threads=1
save i(vsupply)

* State 0
alterparam state = 0
reset
tran 1n 2u
let supply_ua = -1e6*i(vsupply)
meas tran iq_state0_ua avg supply_ua from=1u to=2u

* State 63
alterparam state = 63
reset
tran 1n 2u
let supply_ua = -1e6*i(vsupply)
meas tran iq_state63_ua avg supply_ua from=1u to=2u

let iq_ua = max(tran1.iq_state0_ua, iq_state63_ua)
print iq_ua
.endc

.end
