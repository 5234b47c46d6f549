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
Vbit0 p0 0 {vdd*(state%2)}
Vbit1 p1 0 {vdd*(floor(state/2)%2)}
Vbit2 p2 0 {vdd*(floor(state/4)%2)}
Vbit3 p3 0 {vdd*(floor(state/8)%2)}
Vbit4 p4 0 {vdd*(floor(state/16)%2)}
Vbit5 p5 0 {vdd*(floor(state/32)%2)}
Rbit0 p0 d0 1k
Rbit1 p1 d1 1k
Rbit2 p2 d2 1k
Rbit3 p3 d3 1k
Rbit4 p4 d4 1k
Rbit5 p5 d5 1k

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
