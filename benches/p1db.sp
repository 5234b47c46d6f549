p1db: input 1 dB compression of the reference state at 2 GHz
* ==========================================================================
* p1db.sp   input compression sweep, reference state, 2 GHz
* ==========================================================================

.include ../spice/atten_top.spice

* The default vntol of 1 uV makes every large-signal step take minutes,
* because the p-well and deep n-well diodes conduct at high drive. At 100 uV
* the gain at +18 dBm moves by 0.03 dB. Gear is used because trapezoidal
* steps stop with "Timestep too small" on the body of MS1 in the 2 dB
* section at ss_cold near +16 dBm.
.options vntol=1e-4 method=gear

* KLU, not the configuration's sparse solver: one signoff sim at tt took
* 110 s of CPU against 275 s, and p1db_dbm moved from 19.892 to 19.891.
.options klu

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
* The tone's peak follows Vlevel through a 0.5 ns RC, so that a level step
* ramps over a few carrier periods instead of jumping.
Vlevel  level    0 {sqrt(8*50*1e-3*pwr(10, pin/10))}
Rlevel  level    envelope 500
Clevel  envelope 0 1p
Bsource src      0 v = v(envelope)*sin(2*pi*{carrier}*time)
Rsource src      in 50
Rload   out      0  50

.control
set num_threads=1
set filetype=ascii
save v(out)

* Power sweep in one transient
* The tone steps up level by level inside one run, so the wells and the deep
* n-well carry their self-bias from one level to the next. Each level is
* held in windows of ten carrier periods until the fundamental at the output
* changes by less than half of settle_db between two windows, so that
* p1db_post.tcl, which reads the same windows its own way, finds less than
* settle_db. The sweep ends at the first level compressed by 1 dB or more.
let carrier = 2e9
let window = 10/carrier
let settle_db = 0.01
let most_windows = 60
let most_levels = 20
let pin_dbm = vector(most_levels)
let vsrc_peak = vector(most_levels)
let level_end = vector(most_levels)
let count = 0
let gain_first = 0
let now = 0
let running = 0
let failed = 0

foreach level -10 0 6 10 12 14 15 16 17 18 19 20 21 22 23 24 25 26
  let peak = sqrt(8*50*1e-3*10^($level/10))
  if running > 0
    alter @vlevel[dc] = $&peak
  end

  let windows = 0
  let previous = 0
  let settled = 0
  while settled < 1
    let next = now + window
    delete all
    stop when time > $&next
    if running > 0
      resume
    else
      tran 12.5p 10u 0 12.5p
      let running = 1
    end
    let now = time[length(time)-1]
    if now < next - window/2
      echo the transient stopped at $&now s, short of $&next s
      let failed = 1
      break
    end
    let from = now - window

    * fundamental over the last window
    * The measures are unset after use, so that a failed one leaves no old
    * value behind and stops the run.
    let in_phase = v(out)*sin(2*pi*carrier*time)
    let quadrature = v(out)*cos(2*pi*carrier*time)
    meas tran part_in integ in_phase from=$&from to=$&now > /dev/null
    meas tran part_quad integ quadrature from=$&from to=$&now > /dev/null
    let amplitude = 2*sqrt(part_in^2 + part_quad^2)/window
    unlet in_phase quadrature part_in part_quad

    let windows = windows + 1
    if windows > 1
      if abs(db(amplitude/previous)) < settle_db/2
        let settled = 1
      end
    end
    if windows >= most_windows
      let settled = 1
    end
    let previous = amplitude
  end
  if failed > 0
    break
  end

  let pin_dbm[count] = $level
  let vsrc_peak[count] = peak
  let level_end[count] = now
  let gain = db(amplitude/(peak/2))
  if count = 0
    let gain_first = gain
  end
  let count = count + 1
  echo level $level dBm: gain $&gain dB after $&windows windows
  if gain_first - gain >= 1
    break
  end
end

* A stalled transient writes no raw file, so the post script fails.
if failed < 1
  let pin_dbm = pin_dbm[0,count-1]
  let vsrc_peak = vsrc_peak[0,count-1]
  let level_end = level_end[0,count-1]
  write p1db.raw v(out) pin_dbm vsrc_peak level_end settle_db
end
.endc

.end
