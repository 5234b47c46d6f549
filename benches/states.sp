states: attenuation of all 64 states at 2 GHz
* ==========================================================================
* states.sp   64 states at 2 GHz, single-bit steps
* ==========================================================================

.include ../spice/atten_top.spice

.param vdd=1.8
.param state=0

* Supply and state pins
Vsupply vdd 0 {vdd}
.include state_pins.spice

Xdut rfin rfout d0 d1 d2 d3 d4 d5 vdd 0 atten_top

* 50 ohm ports
Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set filetype=ascii
let index = 0
while index < 64
  alterparam state = $&index
  reset
  sp lin 1 2e9 2e9
  let state = 0*frequency + index
  write states.raw s_1_1 s_2_1 s_2_2 state
  set appendwrite
  let index = index + 1
end
.endc

.end
