terms_8: atten_8 alone, terms of its step and added phase at 1, 2 and 3 GHz
* ==========================================================================
* terms_8.sp   atten_8 between 50 ohm ports, with lone devices
* ==========================================================================

.include ../spice/atten_8_wells.spice

* Sizes of xschem/atten_8.sch
.param ms1_w=400 ms1_nf=8 rg1_l=2.25 rb1_l=20.56 rg2_l=2.25 rb2_l=20.56 ms2_w=640 ms2_nf=8
.param r2_w=5.73 r2_l=1.500 cc_w=18.26 cc_l=18.26

Xdut a b vc vcn vdd vss_cell b1 b2a b2b dnw atten_8
Xwells b1 b2a b2b dnw vss_cell atten_8_wells

.include terms.spice

.end
