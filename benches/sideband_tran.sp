sideband_tran: supply-ripple sideband of the 16 dB state, S21 estimate and two-copy transient
* ==========================================================================
* sideband_tran.sp   rippled and clean chain copies, 2 GHz
* ==========================================================================

.include ../spice/atten_top.spice

* Both copies share every time step, so integration error common to both
* cancels in the difference of their outputs. The step is fixed at 1/32 of
* a carrier period and the truncation-error control is relaxed (trtol) so
* that only convergence cuts shorten it. Copies run apart must still share
* every step, which sideband_tran_post.tcl checks.
.options method=gear reltol=1e-3 trtol=1e4

* The three S21 of the estimate differ by about 1e-4. KLU leaves noise of
* that size in the extracted chain's S21, so this deck uses the sparse
* solver. The CI bench runs the transients alone on KLU, which gives each
* copy's output within 1e-11 of the sparse solver at a third of the time.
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

* Copies and analyses of one run
* By default one run holds both copies and both analyses. The CI bench
* (scripts/sideband_tran_bench.tcl) runs the estimate and each copy's
* transient apart, leaves out the elements of the other copy, and sets
* these to match.
.param rippled_copy=1
.param clean_copy=1
.param estimate=1
.param transient=1
.csparam rippled_copy={rippled_copy}
.csparam clean_copy={clean_copy}
.csparam estimate={estimate}
.csparam transient={transient}

* Copies
* Each copy has its own supply, 50 ohm source and load, and state pins. The
* port sources keep their 50 ohm in the transient, where they act as the
* -10 dBm source and the load. side steps the rippled copy's supply by
* -ripple, 0 and +ripple for the S21 estimate. The clean copy stays at vdd.
Vrippled supply_rippled 0 dc {vdd+side*ripple} sin({vdd+side*ripple} {ripple} 1e6)
Xrippled in_rippled out_rippled supply_rippled sideband_copy
Vport1   in_rippled  0 dc 0 ac 1 sin(0 0.2 {carrier}) portnum 1 z0 50
Vport2   out_rippled 0 dc 0 ac 1 portnum 2 z0 50

* ngspice wants its ports numbered from 1 in every analysis, so the clean
* copy's follow the rippled copy's only where that is present.
.param clean_port={1+2*rippled_copy}
Vclean   supply_clean 0 {vdd}
Xclean   in_clean out_clean supply_clean sideband_copy
Vport3   in_clean  0 dc 0 ac 1 sin(0 0.2 {carrier}) portnum {clean_port} z0 50
Vport4   out_clean 0 dc 0 ac 1 portnum {clean_port+1} z0 50

* Chain in the 16 dB state
.subckt sideband_copy in out supply
Vbit5 p5 0 {vdd}
Rbit0 d0 0  1k
Rbit1 d1 0  1k
Rbit2 d2 0  1k
Rbit3 d3 0  1k
Rbit4 d4 0  1k
Rbit5 p5 d5 1k
Xchain in out d0 d1 d2 d3 d4 d5 supply 0 atten_top
.ends sideband_copy

.control
set num_threads=1
set filetype=ascii

* S21 of the rippled copy at vdd and vdd +-ripple
if estimate > 0.5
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
end

* Transient
* Both copies start from the DC operating point. The first 100 ns, in which
* the bodies and wells take up their level under the carrier, are left out
* of the window of one ripple period. sideband_tran_post.sh holds the same
* start and length.
if transient > 0.5
  if estimate > 0.5
    alterparam side = 0
    reset
  end
  if rippled_copy > 0.5
    save v(out_rippled)
  end
  if clean_copy > 0.5
    save v(out_clean)
  end
  if tight > 0.5
    option reltol=1e-5 abstol=1e-12 vntol=1e-8 trtol=7
    tran 7.8125p 1.1u 0 7.8125p
  else
    tran 15.625p 1.1u 0 15.625p
  end
  if rippled_copy > 0.5
    let ripple = 0*time + @vrippled[sin][1]
  end
  if rippled_copy > 0.5 and clean_copy > 0.5
    write sideband_tran.raw v(out_rippled) v(out_clean) ripple
  end
  if rippled_copy > 0.5 and clean_copy < 0.5
    write sideband_tran_rippled.raw v(out_rippled) ripple
  end
  if rippled_copy < 0.5 and clean_copy > 0.5
    write sideband_tran_clean.raw v(out_clean)
  end
end
.endc

.end
