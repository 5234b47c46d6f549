sideband_tran: supply-ripple sideband of the 16 dB state, S21 estimate and two-copy transient
* ==========================================================================
* sideband_tran.sp   rippled and clean chain copies, 2 GHz
* ==========================================================================

.include ../spice/atten_top.spice

* Both copies share every time step, so integration error common to both
* cancels in the difference of their outputs. The step is fixed at 1/32 of
* a carrier period and the truncation-error control is relaxed (trtol) so
* that only convergence cuts shorten it.
.options method=gear reltol=1e-3 trtol=1e4

* The three S21 of the estimate differ by about 1e-4. KLU leaves noise of
* that size in the extracted chain's S21, so this deck uses the sparse
* solver, at about three times KLU's CPU time for the transient.
.options sparse

.param vdd=1.8
.param ripple=0.03
.param side=0
.param carrier=2e9

* tight=1 gives the reference settings of the record run outside CI: reltol
* 1e-5 and a maximum step of 1/64 carrier period under truncation-error
* control. They are set in .control, because .options takes no parameter,
* and after every reset, which drops them.
.param tight=0
.csparam tight={tight}

* Supplies
* side steps the rippled copy's supply by -ripple, 0 and +ripple for the
* S21 estimate. The clean copy stays at vdd.
Vrippled supply_rippled 0 dc {vdd+side*ripple} sin({vdd+side*ripple} {ripple} 1e6)
Vclean   supply_clean   0 {vdd}

* State pins (16 dB state)
Vbit5 p5 0 {vdd}
Rbit0_rippled d0_rippled 0 1k
Rbit1_rippled d1_rippled 0 1k
Rbit2_rippled d2_rippled 0 1k
Rbit3_rippled d3_rippled 0 1k
Rbit4_rippled d4_rippled 0 1k
Rbit5_rippled p5 d5_rippled 1k
Rbit0_clean   d0_clean   0 1k
Rbit1_clean   d1_clean   0 1k
Rbit2_clean   d2_clean   0 1k
Rbit3_clean   d3_clean   0 1k
Rbit4_clean   d4_clean   0 1k
Rbit5_clean   p5 d5_clean 1k

Xrippled in_rippled out_rippled d0_rippled d1_rippled d2_rippled d3_rippled
+ d4_rippled d5_rippled supply_rippled 0 atten_top
Xclean   in_clean out_clean d0_clean d1_clean d2_clean d3_clean
+ d4_clean d5_clean supply_clean 0 atten_top

* 50 ohm ports
* Each copy has its own source and load. The port sources keep their 50 ohm
* in the transient, where they act as the -10 dBm source and the load.
Vport1 in_rippled  0 dc 0 ac 1 sin(0 0.2 {carrier}) portnum 1 z0 50
Vport2 out_rippled 0 dc 0 ac 1 portnum 2 z0 50
Vport3 in_clean    0 dc 0 ac 1 sin(0 0.2 {carrier}) portnum 3 z0 50
Vport4 out_clean   0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set filetype=ascii

* S21 of the rippled copy at vdd and vdd +-ripple
foreach step -1 0 1
  alterparam side = $step
  reset
  if tight > 0.5
    option reltol=1e-5 abstol=1e-12 vntol=1e-8 trtol=7
  end
  sp lin 1 2e9 2e9
  let vdd = 0*frequency + @vrippled[dc]
  write sideband_est.raw s_2_1 vdd
  set appendwrite
end
unset appendwrite

* Two-copy transient
* Both copies start from the DC operating point. The first 100 ns, in which
* the bodies and wells take up their level under the carrier, are left out
* of the window of one ripple period. sideband_tran_post.sh holds the same
* start and length.
alterparam side = 0
reset
save v(out_rippled) v(out_clean)
if tight > 0.5
  option reltol=1e-5 abstol=1e-12 vntol=1e-8 trtol=7
  tran 7.8125p 1.1u 0 7.8125p
else
  tran 15.625p 1.1u 0 15.625p
end
let ripple = 0*time + @vrippled[sin][1]
write sideband_tran.raw v(out_rippled) v(out_clean) ripple
.endc

.end
