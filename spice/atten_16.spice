* ==========================================================================
* atten_16.spice   16 dB bit, two tracking 8 dB sections and driver
* ==========================================================================

.include atten_8t_wells.spice

.subckt atten_16 a b d vdd vss
Xdriver  d   vc  vcn vdd vss  atten_drv
Xfirst   a   m1  vc  vcn vdd vss  b1f b2af b2bf b3f bpaf bpbf dnwf  atten_8t
Xwells1  b1f b2af b2bf b3f bpaf bpbf dnwf vss  atten_8t_wells
Xlink    m1  m2  atten_ind henry=0.9n
Xsecond  m2  b   vc  vcn vdd vss  b1s b2as b2bs b3s bpas bpbs dnws  atten_8t
Xwells2  b1s b2as b2bs b3s bpas bpbs dnws vss  atten_8t_wells

* Estimated control wiring
* The lines from the driver to the sections are drawn in neither cell.
Cvc   vc  vss 20f
Cvcn  vcn vss 20f
.ends atten_16
