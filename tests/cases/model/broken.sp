broken: a deck whose model card names no module, which ngspice must refuse
* ==========================================================================
* broken.sp   for the model bench's failure tests
* ==========================================================================

Nt a 0 ctl 0 no_such_card
Vctl ctl 0 0
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50

.control
set filetype=ascii
sp lin 3 1e9 3e9
write broken.raw s_1_1
.endc

.end
