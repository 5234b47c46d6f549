sideband: supply-ripple sideband of the 16 dB state from S21
* ==========================================================================
* sideband.sp   16 dB state, S21 at vdd and vdd +-30 mV
* ==========================================================================

.include ../spice/atten_top.spice

* The three S21 differ by about 1e-4. KLU leaves noise of that size in the
* extracted chain's S21, so this bench uses the sparse solver.
.options sparse

.param vdd=1.8
.param ripple=0

* Supply and state pins (16 dB state)
Vsupply supply 0 {vdd+ripple}
Vbit5 p5 0 {vdd}
Rbit0 d0 0 1k
Rbit1 d1 0 1k
Rbit2 d2 0 1k
Rbit3 d3 0 1k
Rbit4 d4 0 1k
Rbit5 p5 d5 1k

Xdut rfin rfout d0 d1 d2 d3 d4 d5 supply 0 atten_top

* 50 ohm ports
Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set filetype=ascii
foreach offset -0.03 0 0.03
  alterparam ripple = $offset
  reset
  sp lin 1 2e9 2e9
  let vdd = 0*frequency + @vsupply[dc]
  write sideband.raw s_2_1 vdd
  set appendwrite
end
.endc

.end
