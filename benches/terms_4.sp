terms_4: atten_4 alone, terms of its step and added phase at 1, 2 and 3 GHz
* ==========================================================================
* terms_4.sp   atten_4 between 50 ohm ports, with lone devices
* ==========================================================================

* Sizes of xschem/atten_4.sch
.param ms1_w=400 ms1_nf=80 rg1_l=2.25 rb1_l=20.56 rg2_l=2.25 rb2_l=20.56 ms2_w=300 ms2_nf=60
.param r2_w=5.73 r2_l=1.775 cc_w=5.59 cc_l=5.59

Xdut a b vc vcn vdd vss_cell atten_4

.include terms.spice

.end
