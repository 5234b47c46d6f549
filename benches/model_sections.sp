model_sections: each section alone in both states, 1 to 3 GHz, for the model fit
* ==========================================================================
* model_sections.sp   each section alone, both states, for the fit
* ==========================================================================
* Each section is loaded as in the chain, by its own driver through the
* control wire estimate, so that the fit holds the gates' termination.

.include ../spice/atten_8_wells.spice

.param vdd=1.8
.param bit=0

* Supply, and D from a static source through 1 kohm, as in the chain
Vsupply vdd 0 {vdd}
Vbit p 0 {vdd*bit}
Rbit p d 1k

* 0.5 dB shunt section
Xdrive0 d vc0 vcn0 vdd 0 atten_drv
Cvc0    vc0 0 20f
Xbit0p5 r0 vc0 vdd 0 atten_0p5
Vport1  r0 0 dc 0 ac 1 portnum 1 z0 50

* 1 dB shunt section
Xdrive1 d vc1 vcn1 vdd 0 atten_drv
Cvc1    vc1 0 20f
Xbit1   r1 vc1 vdd 0 atten_1
Vport2  r1 0 dc 0 ac 1 portnum 2 z0 50

* 2 dB series section
Xdrive2 d vc2 vcn2 vdd 0 atten_drv
Cvc2    vc2 0 20f
Cvcn2   vcn2 0 20f
Xbit2   a2 b2 vc2 vcn2 vdd 0 atten_2
Vport3  a2 0 dc 0 ac 1 portnum 3 z0 50
Vport4  b2 0 dc 0 ac 1 portnum 4 z0 50

* 4 dB series section
Xdrive3 d vc3 vcn3 vdd 0 atten_drv
Cvc3    vc3 0 20f
Cvcn3   vcn3 0 20f
Xbit4   a4 b4 vc3 vcn3 vdd 0 atten_4
Vport5  a4 0 dc 0 ac 1 portnum 5 z0 50
Vport6  b4 0 dc 0 ac 1 portnum 6 z0 50

* 8 dB series section with its well diodes
Xdrive4 d vc4 vcn4 vdd 0 atten_drv
Cvc4    vc4 0 20f
Cvcn4   vcn4 0 20f
Xbit8   a8 b8 vc4 vcn4 vdd 0 w1 w2a w2b wdnw atten_8
Xwells8 w1 w2a w2b wdnw 0 atten_8_wells
Vport7  a8 0 dc 0 ac 1 portnum 7 z0 50
Vport8  b8 0 dc 0 ac 1 portnum 8 z0 50

* Port DC return of atten_top
Xreturn rr 0 0 sky130_fd_pr__res_high_po W=0.35 L=20.56 mult=1 m=1
Vport9  rr 0 dc 0 ac 1 portnum 9 z0 50

.control
set filetype=ascii
let index = 0
while index < 2
  alterparam bit = $&index
  reset
  sp lin 21 1e9 3e9
  let bit = 0*frequency + index
  write model_sections.raw s_1_1 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4 s_5_5 s_6_5 s_5_6 s_6_6 s_7_7 s_8_7 s_7_8 s_8_8 s_9_9 bit
  set appendwrite
  let index = index + 1
end
.endc

.end
