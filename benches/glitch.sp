glitch: envelope at 2 GHz during sequenced state changes, parallel words
* ==========================================================================
* glitch.sp   sequenced state changes on atten_ip, parallel pins
* ==========================================================================

.include ../spice/atten_ip.spice
.include glitch_timeline.spice

* KLU, not the configuration's sparse solver: 100 ns of the extracted chain's
* transient ran 2.4 times faster, with its peak output equal to 1e-8 V.
* Device bypass saved a tenth of the time of the unsequenced deck at tt and
* moved its glitch figures by 0.003 dB at most.
.options method=gear klu bypass=1

.param vdd=1.8

* Pin edges, and the setup of each word to the rising edge of LE
.param edge=0.5n
.param setup=20n

Vsupply vdd 0 {vdd}

* Reset released at 2 ns, parallel mode, serial pins idle
Vrstn rstn 0 pwl(0 0 {2n-edge/2} 0 {2n+edge/2} {vdd})
Vps   ps   0 0
Vsclk sclk 0 0
Vsdi  sdi  0 0

* Five LE pulses of the minimum width
Vle le 0 pwl(0 0
+ {edge_1-edge/2} 0 {edge_1+edge/2} {vdd} {edge_1+width-edge/2} {vdd} {edge_1+width+edge/2} 0
+ {edge_2-edge/2} 0 {edge_2+edge/2} {vdd} {edge_2+width-edge/2} {vdd} {edge_2+width+edge/2} 0
+ {edge_3-edge/2} 0 {edge_3+edge/2} {vdd} {edge_3+width-edge/2} {vdd} {edge_3+width+edge/2} 0
+ {edge_4-edge/2} 0 {edge_4+edge/2} {vdd} {edge_4+width-edge/2} {vdd} {edge_4+width+edge/2} 0
+ {edge_5-edge/2} 0 {edge_5+edge/2} {vdd} {edge_5+width-edge/2} {vdd} {edge_5+width+edge/2} 0)

* Words on P0 to P5, each set up ahead of its LE pulse
Vp0 p0 0 pwl(0 {level(state_1, 1)}
+ {edge_2-setup-edge/2} {level(state_1, 1)} {edge_2-setup+edge/2} {level(state_2, 1)}
+ {edge_3-setup-edge/2} {level(state_2, 1)} {edge_3-setup+edge/2} {level(state_3, 1)}
+ {edge_4-setup-edge/2} {level(state_3, 1)} {edge_4-setup+edge/2} {level(state_4, 1)}
+ {edge_5-setup-edge/2} {level(state_4, 1)} {edge_5-setup+edge/2} {level(state_5, 1)})
Vp1 p1 0 pwl(0 {level(state_1, 2)}
+ {edge_2-setup-edge/2} {level(state_1, 2)} {edge_2-setup+edge/2} {level(state_2, 2)}
+ {edge_3-setup-edge/2} {level(state_2, 2)} {edge_3-setup+edge/2} {level(state_3, 2)}
+ {edge_4-setup-edge/2} {level(state_3, 2)} {edge_4-setup+edge/2} {level(state_4, 2)}
+ {edge_5-setup-edge/2} {level(state_4, 2)} {edge_5-setup+edge/2} {level(state_5, 2)})
Vp2 p2 0 pwl(0 {level(state_1, 4)}
+ {edge_2-setup-edge/2} {level(state_1, 4)} {edge_2-setup+edge/2} {level(state_2, 4)}
+ {edge_3-setup-edge/2} {level(state_2, 4)} {edge_3-setup+edge/2} {level(state_3, 4)}
+ {edge_4-setup-edge/2} {level(state_3, 4)} {edge_4-setup+edge/2} {level(state_4, 4)}
+ {edge_5-setup-edge/2} {level(state_4, 4)} {edge_5-setup+edge/2} {level(state_5, 4)})
Vp3 p3 0 pwl(0 {level(state_1, 8)}
+ {edge_2-setup-edge/2} {level(state_1, 8)} {edge_2-setup+edge/2} {level(state_2, 8)}
+ {edge_3-setup-edge/2} {level(state_2, 8)} {edge_3-setup+edge/2} {level(state_3, 8)}
+ {edge_4-setup-edge/2} {level(state_3, 8)} {edge_4-setup+edge/2} {level(state_4, 8)}
+ {edge_5-setup-edge/2} {level(state_4, 8)} {edge_5-setup+edge/2} {level(state_5, 8)})
Vp4 p4 0 pwl(0 {level(state_1, 16)}
+ {edge_2-setup-edge/2} {level(state_1, 16)} {edge_2-setup+edge/2} {level(state_2, 16)}
+ {edge_3-setup-edge/2} {level(state_2, 16)} {edge_3-setup+edge/2} {level(state_3, 16)}
+ {edge_4-setup-edge/2} {level(state_3, 16)} {edge_4-setup+edge/2} {level(state_4, 16)}
+ {edge_5-setup-edge/2} {level(state_4, 16)} {edge_5-setup+edge/2} {level(state_5, 16)})
Vp5 p5 0 pwl(0 {level(state_1, 32)}
+ {edge_2-setup-edge/2} {level(state_1, 32)} {edge_2-setup+edge/2} {level(state_2, 32)}
+ {edge_3-setup-edge/2} {level(state_2, 32)} {edge_3-setup+edge/2} {level(state_3, 32)}
+ {edge_4-setup-edge/2} {level(state_3, 32)} {edge_4-setup+edge/2} {level(state_4, 32)}
+ {edge_5-setup-edge/2} {level(state_4, 32)} {edge_5-setup+edge/2} {level(state_5, 32)})

Xdut in out sclk sdi sdo le ps p0 p1 p2 p3 p4 p5 rstn vdd 0 atten_ip

* -10 dBm carrier from 50 ohm, 50 ohm load
Vsource src 0 sin(0 0.2 {carrier})
Rsource src in  50
Rload   out 0   50

* A second chain on the same state nets is fed the opposite carrier. Half
* the difference of the outputs is the carrier's envelope alone, and half
* their sum the switching transient, which would otherwise leak into the
* envelope windows.
Xopposite in_opposite out_opposite xdut.d0 xdut.d1 xdut.d2 xdut.d3 xdut.d4 xdut.d5 vdd 0 atten_top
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
let le_width = 0*time + width
let word_count = 0*time + 6
let word_0 = 0*time + state_0
let word_1 = 0*time + state_1
let word_2 = 0*time + state_2
let word_3 = 0*time + state_3
let word_4 = 0*time + state_4
let word_5 = 0*time + state_5
write glitch.raw v(out) v(out_opposite) first_edge edge_spacing le_width word_count word_0 word_1 word_2 word_3 word_4 word_5
.endc

.end
