terms_2: atten_2 alone, terms of its step and added phase at 1, 2 and 3 GHz
* ==========================================================================
* terms_2.sp   atten_2 between 50 ohm ports, with lone devices
* ==========================================================================

* Sizes of xschem/atten_2.sch
.param ms1_w=400 ms1_nf=80 rg1_l=2.25 rb1_l=20.56 rg2_l=2.25 rb2_l=20.56 ms2_w=140 ms2_nf=28
.param r2_w=5.73 r2_l=1.97 cc_w=1.5 cc_l=1.5

Xdut a b vc vcn vdd vss_cell atten_2

.include terms.spice

.end
