cascade: a fitted T and a fitted shunt pad in the model's modules, 1 to 3 GHz
* ==========================================================================
* cascade.sp   fitted T and shunt pad, cards written by the test
* ==========================================================================

.include model_params.spice

.param ctl=0

Vctl ctl 0 {ctl}
Nt  a m ctl 0 test_t_fit
Ns  m ctl 0   test_pad_fit

Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 m 0 dc 0 ac 1 portnum 2 z0 50

.control
pre_osdi build/model/atten_series.osdi
pre_osdi build/model/atten_shunt.osdi
set filetype=ascii
alterparam ctl = 0
reset
sp lin 5 1e9 3e9
let state = 0*frequency
write cascade.raw s_2_1 s_1_1 state
set appendwrite
alterparam ctl = 1.8
reset
sp lin 5 1e9 3e9
let state = 0*frequency + 1
write cascade.raw s_2_1 s_1_1 state
.endc

.end
