model_chain: Verilog-A model of the chain, all 64 states, 1 to 3 GHz
* ==========================================================================
* model_chain.sp   Verilog-A chain in the sparams fixture
* ==========================================================================

.include model_params.spice
.include ../spice/atten_model.spice

.param vdd=1.8
.param state=0

* Supply and state pins, as in the sparams bench
Vsupply vdd 0 {vdd}
.include state_pins.spice

Xdut rfin rfout d0 d1 d2 d3 d4 d5 vdd 0 atten_model

* 50 ohm ports
Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
pre_osdi build/model/atten_series.osdi
pre_osdi build/model/atten_shunt.osdi
pre_osdi build/model/atten_lind.osdi
set filetype=ascii
* A record sets its own band in the run folder's .spiceinit.
if $?points = 0
  set points = 21
end
if $?fstart = 0
  set fstart = 1e9
end
if $?fstop = 0
  set fstop = 3e9
end
let index = 0
while index < 64
  alterparam state = $&index
  reset
  sp lin $points $fstart $fstop
  let state = 0*frequency + index
  write model_chain.raw s_1_1 s_2_1 s_1_2 s_2_2 state
  set appendwrite
  let index = index + 1
end
.endc

.end
