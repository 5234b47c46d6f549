* ==========================================================================
* atten_top.spice   arustep-atten, 6-bit step attenuator
* ==========================================================================

.include atten_ind.spice
.include atten_wire.spice
.include atten_8_wells.spice
.include atten_16.spice

.subckt atten_top rfin rfout d0 d1 d2 d3 d4 d5 vdd vss

* Drivers
Xdrive0  d0 vc0 vcn0 vdd vss  atten_drv
Xdrive1  d1 vc1 vcn1 vdd vss  atten_drv
Xdrive2  d2 vc2 vcn2 vdd vss  atten_drv
Xdrive3  d3 vc3 vcn3 vdd vss  atten_drv
Xdrive4  d4 vc4 vcn4 vdd vss  atten_drv

* Estimated control wiring
* The lines from the drivers to the sections are drawn in no cell.
Cvc0   vc0  vss 20f
Cvc1   vc1  vss 20f
Cvc2   vc2  vss 20f
Cvc3   vc3  vss 20f
Cvcn2  vcn2 vss 20f
Cvcn3  vcn3 vss 20f
Cvc4   vc4  vss 20f
Cvcn4  vcn4 vss 20f

* Cascade 4, 0.5, 1, 8, 2, 16 dB
Xbit4    rfin n1  vc3 vcn3 vdd vss  atten_4
Xwire1   n1   n2  vss               atten_wire
Xind1    n2   n3                    atten_ind henry=0.4n
Xbit0p5  n3   vc0 vdd vss           atten_0p5
Xind2    n3   n4                    atten_ind henry=0.5n
Xbit1    n4   vc1 vdd vss           atten_1
Xind3    n4   n6                    atten_ind henry=0.6n
Xbit8    n6   n7  vc4 vcn4 vdd vss  b1_8 b2a_8 b2b_8 dnw_8  atten_8
Xwells8  b1_8 b2a_8 b2b_8 dnw_8 vss  atten_8_wells
Xind4    n7   n9                    atten_ind henry=0.6n
Xwire4   n9   n10 vss               atten_wire
Xbit2    n10  n11 vc2 vcn2 vdd vss  atten_2
Xwire5   n11  n12 vss               atten_wire
Xind5    n12  n14                   atten_ind henry=1.0n
Xbit16   n14  n15 d5 vdd vss        atten_16

* Output inductor
* The port capacitance of the 16 dB end in both states is tuned out here,
* which holds the output match at ss_hot.
Xind6    n15  rfout                 atten_ind henry=0.57n

* Port DC returns, about 20 kohm
Xreturn_in   rfin  vss vss  sky130_fd_pr__res_high_po W=0.35 L=20.56 mult=1 m=1
Xreturn_out  rfout vss vss  sky130_fd_pr__res_high_po W=0.35 L=20.56 mult=1 m=1
.ends atten_top
