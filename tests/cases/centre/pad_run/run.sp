centring test: ideal T pads of 1.5 + 0.5 N dB, scaled
* ==============================================================================
*  run.sp  run folder of the centring tests, 64 pad states
* ==============================================================================

.param state=0
.param atten={1.5 + 0.5*state}
.param ratio={pow(10, atten/20)}
.param series={50*(ratio - 1)/(ratio + 1)}
.param shunt={100*ratio/(ratio*ratio - 1)}
.include cells.spice

Xdut rfin rfout pad

Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set filetype=ascii
let index = 0
while index < 64
  alterparam state = $&index
  reset
  sp lin 21 1e9 3e9
  let state = 0*frequency + index
  write sparams.raw s_1_1 s_2_1 s_2_2 state
  set appendwrite
  let index = index + 1
end
.endc

.end
