copies: RC low-pass on a fixed step, for the side-by-side runs of decks.tcl
* ==========================================================================
* copies.sp   for the sideband transient's run tests
* ==========================================================================

.param load=1k
.param stop=2n
.csparam stop={stop}

* The source runs on to a continuation line, which -drop must take along.
Vin in  0
+   sin(0 1 1e9)
R1  in  out {load}
C1  out 0   1p

.control
set filetype=ascii
tran 10p $&stop 0 10p
write copies.raw v(out)
.endc

.end
