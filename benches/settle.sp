settle: envelope settling after state changes at 2 GHz
* ==========================================================================
* settle.sp   transitions 31 to 32, 32 to 31 and 63 to 0
* ==========================================================================

.include ../spice/atten_top.spice

* Trapezoidal integration gave settle_ns within 0.5 ns of gear at ss_hot.
.options method=gear

* KLU, not the configuration's sparse solver: one signoff sim at tt took
* 159 s of CPU against 379 s, with every settle figure the same.
.options klu

.param vdd=1.8
.param carrier=2e9
.param code_from=0
.param code_to=0
.param tedge=10n
.csparam tedge={tedge}

* Maximum step. Halving it from 12.5 ps left every settle_ns unchanged at
* the five corners, and doubling it to 25 ps left every settle_ns unchanged
* at ss_cold, the slowest corner, at half the CPU time.
.param max_step=25p
.csparam max_step={max_step}

* Pin level of one state bit
.func level(code, weight) {vdd*(floor(code/weight)%2)}

* Supply
Vsupply vdd 0 {vdd}

* State pins, 100 ps edges centred on tedge
Vbit0 p0 0 pwl(0 {level(code_from, 1)}  {tedge-50p} {level(code_from, 1)}  {tedge+50p} {level(code_to, 1)})
Vbit1 p1 0 pwl(0 {level(code_from, 2)}  {tedge-50p} {level(code_from, 2)}  {tedge+50p} {level(code_to, 2)})
Vbit2 p2 0 pwl(0 {level(code_from, 4)}  {tedge-50p} {level(code_from, 4)}  {tedge+50p} {level(code_to, 4)})
Vbit3 p3 0 pwl(0 {level(code_from, 8)}  {tedge-50p} {level(code_from, 8)}  {tedge+50p} {level(code_to, 8)})
Vbit4 p4 0 pwl(0 {level(code_from, 16)} {tedge-50p} {level(code_from, 16)} {tedge+50p} {level(code_to, 16)})
Vbit5 p5 0 pwl(0 {level(code_from, 32)} {tedge-50p} {level(code_from, 32)} {tedge+50p} {level(code_to, 32)})
Rbit0 p0 d0 1k
Rbit1 p1 d1 1k
Rbit2 p2 d2 1k
Rbit3 p3 d3 1k
Rbit4 p4 d4 1k
Rbit5 p5 d5 1k

Xdut in out d0 d1 d2 d3 d4 d5 vdd 0 atten_top

* -10 dBm carrier from 50 ohm, 50 ohm load
Vsource src 0 sin(0 0.2 {carrier})
Rsource src in  50
Rload   out 0   50

.control
set num_threads=1
set filetype=ascii
save v(out)

* Transitions, 10 ns before and 90 ns after the edge
compose start_states values 31 32 63
compose end_states   values 32 31 0
let index = 0
while index < 3
  let from = start_states[index]
  let to = end_states[index]
  alterparam code_from = $&from
  alterparam code_to = $&to
  reset
  tran $&max_step 100n 0 $&max_step

  let t_edge = 0*time + tedge
  let from_state = 0*time + from
  let to_state = 0*time + to
  write settle.raw v(out) t_edge from_state to_state
  set appendwrite
  let index = index + 1
end
.endc

.end
