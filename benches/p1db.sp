p1db: input 1 dB compression of the reference state at 2 GHz
* ==========================================================================
* p1db.sp   input compression sweep, reference state, 2 GHz
* ==========================================================================

.include ../spice/atten_top.spice

* The default vntol of 1 uV makes every large-signal step take minutes,
* because the p-well and deep n-well diodes conduct at high drive. At 100 uV
* the gain at +18 dBm moves by 0.03 dB.
.options vntol=1e-4

.param vdd=1.8
.param pin=-10
.param carrier=2e9

* Supply and reference state
Vsupply vdd 0 {vdd}
Rbit0 d0 0 1k
Rbit1 d1 0 1k
Rbit2 d2 0 1k
Rbit3 d3 0 1k
Rbit4 d4 0 1k
Rbit5 d5 0 1k

Xdut in out d0 d1 d2 d3 d4 d5 vdd 0 atten_top

* 50 ohm source and load
Vsource src 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin/10))} {carrier})
Rsource src in  50
Rload   out 0   50

.control
set num_threads=1
set filetype=ascii
save v(out)

* Power sweep
let window = 10/2e9
foreach level -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20 22 24
  alterparam pin = $level
  reset

  * The wells and the deep n-well self-bias at high drive with a tail of
  * tens of ns, so levels from +14 dBm wait 30 ns and the rest 5 ns.
  let settle = 5e-9
  if $level >= 14
    let settle = 30e-9
  end
  let stop = settle + window
  tran 12.5p $&stop 0 12.5p

  let sine = @vsource[sin]
  let pin_dbm = 0*time + $level
  let vsrc_peak = 0*time + sine[1]
  write p1db.raw v(out) pin_dbm vsrc_peak
  set appendwrite
end
.endc

.end
