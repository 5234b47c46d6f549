* ==========================================================================
* atten_16.spice   16 dB bit, two 8 dB sections and driver
* ==========================================================================

.subckt atten_16 a b d vdd vss
Xdriver  d   vc  vcn vdd vss  atten_drv
Xfirst   a   m1  vc  vcn vdd vss  b1f b2af b2bf dnwf  atten_8
Xwells1  b1f b2af b2bf dnwf vss              atten_8_wells
Xlink    m1  m2  atten_ind henry=0.5n
Xsecond  m2  b   vc  vcn vdd vss  b1s b2as b2bs dnws  atten_8
Xwells2  b1s b2as b2bs dnws vss              atten_8_wells

* Estimated control wiring
* The lines from the driver to the sections are drawn in neither cell.
Cvc   vc  vss 20f
Cvcn  vcn vss 20f
.ends atten_16
