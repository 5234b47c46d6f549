* ==========================================================================
* atten_16.spice   16 dB bit, two 8 dB sections and driver
* ==========================================================================

.subckt atten_16 a b d vdd vss
Xdriver  d   vc  vcn vdd vss  atten_drv
Xfirst   a   m1  vc  vcn vdd vss  b1f b2af b2bf dnwf  atten_8
Xwells1  b1f b2af b2bf dnwf vss              atten_8_wells
Xwire1   m1  m2  vss  atten_wire
Xlink    m2  m3  atten_ind henry=0.5n
Xwire2   m3  m4  vss  atten_wire
Xsecond  m4  b   vc  vcn vdd vss  b1s b2as b2bs dnws  atten_8
Xwells2  b1s b2as b2bs dnws vss              atten_8_wells

* Estimated control wiring
Cvc   vc  vss 20f
Cvcn  vcn vss 20f
.ends atten_16
