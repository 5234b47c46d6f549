terms_2: atten_2 alone, terms of its step and added phase at 1, 2 and 3 GHz
* ==========================================================================
* terms_2.sp   atten_2 between 50 ohm ports, with lone devices
* ==========================================================================

* Sizes of xschem/atten_2.sch
.param ms1_w=400 ms1_nf=80 rg1_l=2.25 rb1_l=20.56 rg2_l=2.25 rb2_l=20.56 ms2_w=140 ms2_nf=28
.param r2_w=5.73 r2_l=1.970 cc_w=2.98 cc_l=2.98

Xdut a b vc vcn vdd vss_cell atten_2

.include terms.spice

.end
