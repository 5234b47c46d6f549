copies_broken: a deck whose resistor names no model, which ngspice must refuse
* ==========================================================================
* copies_broken.sp   for the sideband transient's run tests
* ==========================================================================

Vin in  0   sin(0 1 1e9)
R1  in  out 1k no_such_model
C1  out 0   1p

.control
set filetype=ascii
tran 10p 2n 0 10p
write copies.raw v(out)
.endc

.end
