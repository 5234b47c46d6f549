model_sections_16: tracking 8 dB section of the 16 dB bit alone in both states, for the model fit
* ==========================================================================
* model_sections_16.sp   atten_8t alone, both states, for the fit
* ==========================================================================
* This section has a deck of its own because the S-parameter analysis of
* the extracted atten_8t beside the other sections and their nine ports
* took minutes a point, where alone it takes under a second.

.include ../spice/atten_8t_wells.spice

.param vdd=1.8
.param bit=0

Vsupply vdd 0 {vdd}
Vbit p 0 {vdd*bit}
Rbit p d 1k

* One driver feeds both sections of the bit in the chain, so the second
* section's gates load it here too, with that section's ports shorted.
Xdrive  d vc vcn vdd 0 atten_drv
Cvc     vc 0 20f
Cvcn    vcn 0 20f
Xbit    a b vc vcn vdd 0 w1 w2a w2b w3 wpa wpb wdnw atten_8t
Xwells  w1 w2a w2b w3 wpa wpb wdnw 0 atten_8t_wells
Xload   q q vc vcn vdd 0 u1 u2a u2b u3 upa upb udnw atten_8t
Xwellsl u1 u2a u2b u3 upa upb udnw 0 atten_8t_wells
Rload   q 0 50

Vport1  a 0 dc 0 ac 1 portnum 1 z0 50
Vport2  b 0 dc 0 ac 1 portnum 2 z0 50

.control
set filetype=ascii
let index = 0
while index < 2
  alterparam bit = $&index
  reset
  sp lin 21 1e9 3e9
  let bit = 0*frequency + index
  write model_sections_16.raw s_1_1 s_2_1 s_1_2 s_2_2 bit
  set appendwrite
  let index = index + 1
end
.endc

.end
