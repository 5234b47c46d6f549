iq: quiescent supply current of atten_ip in states 63 and 0
* ==========================================================================
* iq.sp   static supply current of atten_ip, states 63 and 0
* ==========================================================================

.include ../spice/atten_ip.spice

* Gear is used because trapezoidal steps at ss_hot never settle here and
* the run takes more than ten minutes.
.options method=gear

.param vdd=1.8
.param edge=0.5n
.csparam vdd={vdd}

Vsupply vdd 0 {vdd}

* Reset released at 10 ns (state 63), then word 0 latched from the
* parallel pins by one LE pulse at 2 us. The pins sit at the rails after
* their edges, as a controller drives them.
Vrstn rstn 0 pwl(0 0 {10n-edge/2} 0 {10n+edge/2} {vdd})
Vle   le   0 pwl(0 0 {2u-edge/2} 0 {2u+edge/2} {vdd} {2.05u-edge/2} {vdd} {2.05u+edge/2} 0)
Vps   ps   0 0
Vsclk sclk 0 0
Vsdi  sdi  0 0
Vp0   p0   0 0
Vp1   p1   0 0
Vp2   p2   0 0
Vp3   p3   0 0
Vp4   p4   0 0
Vp5   p5   0 0

Xdut in out sclk sdi sdo le ps p0 p1 p2 p3 p4 p5 rstn vdd 0 atten_ip

* 50 ohm source and load, no carrier
Vsource src 0 0
Rsource src in  50
Rload   out 0   50

.control
set num_threads=1
save i(vsupply) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
tran 1n 4u
let supply_ua = -1e6*i(vsupply)
meas tran iq_state63_ua avg supply_ua from=1u to=2u
meas tran iq_state0_ua avg supply_ua from=3u to=4u
let iq_ua = max(iq_state0_ua, iq_state63_ua)
print iq_ua

* Applied states at the driver inputs, to show that each word was latched
meas tran d0_high find v(xdut.d0) at=1.99u
meas tran d1_high find v(xdut.d1) at=1.99u
meas tran d2_high find v(xdut.d2) at=1.99u
meas tran d3_high find v(xdut.d3) at=1.99u
meas tran d4_high find v(xdut.d4) at=1.99u
meas tran d5_high find v(xdut.d5) at=1.99u
meas tran d0_low find v(xdut.d0) at=3.99u
meas tran d1_low find v(xdut.d1) at=3.99u
meas tran d2_low find v(xdut.d2) at=3.99u
meas tran d3_low find v(xdut.d3) at=3.99u
meas tran d4_low find v(xdut.d4) at=3.99u
meas tran d5_low find v(xdut.d5) at=3.99u
let state_high = 1*(d0_high gt vdd/2) + 2*(d1_high gt vdd/2) + 4*(d2_high gt vdd/2) + 8*(d3_high gt vdd/2) + 16*(d4_high gt vdd/2) + 32*(d5_high gt vdd/2)
let state_low = 1*(d0_low gt vdd/2) + 2*(d1_low gt vdd/2) + 4*(d2_low gt vdd/2) + 8*(d3_low gt vdd/2) + 16*(d4_low gt vdd/2) + 32*(d5_low gt vdd/2)
print state_high state_low
.endc

.end
