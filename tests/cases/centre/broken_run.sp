centring test: a deck that ngspice refuses
* ==============================================================================
*  broken_run.sp  run deck of the centring tests with an unknown subcircuit
* ==============================================================================

.include cells.spice
Xdut rfin rfout no_such_pad
Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set filetype=ascii
sp lin 21 1e9 3e9
write sparams.raw s_1_1 s_2_1 s_2_2
.endc

.end
