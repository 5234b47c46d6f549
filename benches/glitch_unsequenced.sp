glitch_unsequenced: envelope at 2 GHz when every state pin changes at once
* ==========================================================================
* glitch_unsequenced.sp   state changes with every pin at once
* ==========================================================================

.include ../spice/atten_top.spice
.include glitch_timeline.spice

* KLU, not the configuration's sparse solver: 100 ns of the extracted chain's
* transient ran 2.4 times faster, with its peak output equal to 1e-8 V.
* Device bypass saved a tenth of the time of the unsequenced deck at tt and
* moved its glitch figures by 0.003 dB at most.
.options method=gear klu bypass=1

.param vdd=1.8

* The pins take each new word at the rising edge of LE in benches/glitch.sp,
* with 100 ps edges and no sequencing.
Vbit0 d0 0 pwl(0 {level(state_0, 1)}  {edge_1-50p} {level(state_0, 1)}  {edge_1+50p} {level(state_1, 1)}
+ {edge_2-50p} {level(state_1, 1)}  {edge_2+50p} {level(state_2, 1)}  {edge_3-50p} {level(state_2, 1)}
+ {edge_3+50p} {level(state_3, 1)}  {edge_4-50p} {level(state_3, 1)}  {edge_4+50p} {level(state_4, 1)}
+ {edge_5-50p} {level(state_4, 1)}  {edge_5+50p} {level(state_5, 1)})
Vbit1 d1 0 pwl(0 {level(state_0, 2)}  {edge_1-50p} {level(state_0, 2)}  {edge_1+50p} {level(state_1, 2)}
+ {edge_2-50p} {level(state_1, 2)}  {edge_2+50p} {level(state_2, 2)}  {edge_3-50p} {level(state_2, 2)}
+ {edge_3+50p} {level(state_3, 2)}  {edge_4-50p} {level(state_3, 2)}  {edge_4+50p} {level(state_4, 2)}
+ {edge_5-50p} {level(state_4, 2)}  {edge_5+50p} {level(state_5, 2)})
Vbit2 d2 0 pwl(0 {level(state_0, 4)}  {edge_1-50p} {level(state_0, 4)}  {edge_1+50p} {level(state_1, 4)}
+ {edge_2-50p} {level(state_1, 4)}  {edge_2+50p} {level(state_2, 4)}  {edge_3-50p} {level(state_2, 4)}
+ {edge_3+50p} {level(state_3, 4)}  {edge_4-50p} {level(state_3, 4)}  {edge_4+50p} {level(state_4, 4)}
+ {edge_5-50p} {level(state_4, 4)}  {edge_5+50p} {level(state_5, 4)})
Vbit3 d3 0 pwl(0 {level(state_0, 8)}  {edge_1-50p} {level(state_0, 8)}  {edge_1+50p} {level(state_1, 8)}
+ {edge_2-50p} {level(state_1, 8)}  {edge_2+50p} {level(state_2, 8)}  {edge_3-50p} {level(state_2, 8)}
+ {edge_3+50p} {level(state_3, 8)}  {edge_4-50p} {level(state_3, 8)}  {edge_4+50p} {level(state_4, 8)}
+ {edge_5-50p} {level(state_4, 8)}  {edge_5+50p} {level(state_5, 8)})
Vbit4 d4 0 pwl(0 {level(state_0, 16)} {edge_1-50p} {level(state_0, 16)} {edge_1+50p} {level(state_1, 16)}
+ {edge_2-50p} {level(state_1, 16)} {edge_2+50p} {level(state_2, 16)} {edge_3-50p} {level(state_2, 16)}
+ {edge_3+50p} {level(state_3, 16)} {edge_4-50p} {level(state_3, 16)} {edge_4+50p} {level(state_4, 16)}
+ {edge_5-50p} {level(state_4, 16)} {edge_5+50p} {level(state_5, 16)})
Vbit5 d5 0 pwl(0 {level(state_0, 32)} {edge_1-50p} {level(state_0, 32)} {edge_1+50p} {level(state_1, 32)}
+ {edge_2-50p} {level(state_1, 32)} {edge_2+50p} {level(state_2, 32)} {edge_3-50p} {level(state_2, 32)}
+ {edge_3+50p} {level(state_3, 32)} {edge_4-50p} {level(state_3, 32)} {edge_4+50p} {level(state_4, 32)}
+ {edge_5-50p} {level(state_4, 32)} {edge_5+50p} {level(state_5, 32)})

Vsupply vdd 0 {vdd}
Xdut in out d0 d1 d2 d3 d4 d5 vdd 0 atten_top

* -10 dBm carrier from 50 ohm, 50 ohm load
Vsource src 0 sin(0 0.2 {carrier})
Rsource src in  50
Rload   out 0   50

* A second chain on the same pins is fed the opposite carrier, as in
* benches/glitch.sp.
Xopposite in_opposite out_opposite d0 d1 d2 d3 d4 d5 vdd 0 atten_top
Vopposite src_opposite 0 sin(0 -0.2 {carrier})
Ropposite src_opposite in_opposite 50
Rload_opposite out_opposite 0 50

.control
set num_threads=1
set filetype=ascii
save v(out) v(out_opposite)
tran $&max_step $&stop 0 $&max_step
let first_edge = 0*time + edge_1
let edge_spacing = 0*time + spacing
* Every pin moves at the rising edge, so settling counts from there
let le_width = 0*time
let word_0 = 0*time + state_0
let word_1 = 0*time + state_1
let word_2 = 0*time + state_2
let word_3 = 0*time + state_3
let word_4 = 0*time + state_4
let word_5 = 0*time + state_5
let word_count = 0*time + 6
write glitch_unsequenced.raw v(out) v(out_opposite) first_edge edge_spacing le_width word_count word_0 word_1 word_2 word_3 word_4 word_5
.endc

.end
