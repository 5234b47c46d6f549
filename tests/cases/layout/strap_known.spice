* ==========================================================================
* strap_known.spice   strap networks with known resistances
* ==========================================================================

* Port a reaches two fingers through 0.02 ohm and two 0.02 ohm branches in
* parallel, 0.03 ohm in all. The 25 and 2 ohm resistors touch terminals, so
* they belong to the fingers. a__t5 belongs to another switch and stays wire,
* and the 0.01 ohm spur that leads to it carries no current.
* Port b reaches one finger node through 0.05 and 0.03 ohm in series.
.subckt strap_known a b g vss
Rw0 a a__n1 0.02
Rw1 a__n1 a__n2 0.02
Rw2 a__n1 a__n3 20m
Rw3 a__n2 a__t0 40
Rw4 a__n3 a__t1 40
Rw5 a a__t0 25
Rw6 a__t0 a__t1 2
Rw7 a a__n4 0.01
Rw8 a__n4 a__t5 1
Rw9 b b__n1 0.05
Rw10 b__n1 b__n2 0.03
Rw11 b__n2 b__t0 60
Rw12 b__n2 b__t1 60
X0 a__t0 g b__t0 vss sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X1 b__t1 g__n1 a__t1 vss sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33
+ as=4.125 ps=25.33 w=25 l=0.15
X2 a__t5 other vss vss sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
Cw0 a b 1f
.ends strap_known
