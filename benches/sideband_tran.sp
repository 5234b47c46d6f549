sideband_tran: supply-ripple sideband of the 16 dB state, S21 estimate and transient
* ==========================================================================
* sideband_tran.sp   16 dB state, 30 mV 1 MHz supply ripple, 2 GHz
* ==========================================================================

.include ../spice/atten_top.spice

* The sideband sits near 4 uV on a 12 mV carrier, so the tolerances are
* tight. Gear is used because trapezoidal steps let the floating wells and
* the deep n-well wander by several mV, which lifts the floor to -60 dBc.
.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-8

.param vdd=1.8
.param offset=0
.param ripple=0
.param carrier=2e9

* Supply and state pins (16 dB state)
Vsupply supply 0 dc {vdd+offset} sin({vdd+offset} {ripple} 1e6)
Vbit5 p5 0 {vdd}
Rbit0 d0 0 1k
Rbit1 d1 0 1k
Rbit2 d2 0 1k
Rbit3 d3 0 1k
Rbit4 d4 0 1k
Rbit5 p5 d5 1k

Xdut in out d0 d1 d2 d3 d4 d5 supply 0 atten_top

* 50 ohm ports
* The port sources keep their 50 ohm in the transient, where they act as the
* -10 dBm source and the load.
Vport1 in  0 dc 0 ac 1 sin(0 0.2 {carrier}) portnum 1 z0 50
Vport2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set filetype=ascii

* S21 at vdd and vdd +-30 mV
foreach step -0.03 0 0.03
  alterparam offset = $step
  reset
  sp lin 1 2e9 2e9
  let vdd = 0*frequency + @vsupply[dc]
  write sideband_est.raw s_2_1 vdd
  set appendwrite
end
unset appendwrite

* Transients with and without ripple
* The window runs from 300 ns for one ripple period on a 1/64 carrier-period
* step. sideband_tran_post.sh holds the same start and length.
save v(out)
alterparam offset = 0
foreach amplitude 0.03 0
  alterparam ripple = $amplitude
  reset
  tran 7.8125p 1.3u 0 7.8125p
  let ripple = 0*time + $amplitude
  write sideband_tran.raw v(out) ripple
  set appendwrite
end
.endc

.end
