glitch_serial: envelope at 2 GHz during the 31 to 32 change, 32 shifted in over SCLK
* ==========================================================================
* glitch_serial.sp   serially loaded state change on atten_ip
* ==========================================================================

.include ../spice/atten_ip.spice

* KLU, not the configuration's sparse solver: 100 ns of the extracted chain's
* transient ran 2.4 times faster, with its peak output equal to 1e-8 V.
* Device bypass saved a tenth of the time of the unsequenced deck at tt and
* moved its glitch figures by 0.003 dB at most.
.options method=gear klu bypass=1

.param vdd=1.8
.param carrier=2e9

* Maximum step, 1/20 of a carrier period
.param max_step=25p
.csparam max_step={max_step}

Vsupply vdd 0 {vdd}

* Reset released at 2 ns. State 31 is latched from the parallel pins by
* the first LE pulse, and 32 is then shifted in and latched with PS high.
Vrstn rstn 0 pwl(0 0 1.75n 0 2.25n {vdd})
Vps   ps   0 pwl(0 0 289.75n 0 290.25n {vdd})
Vp0   p0   0 {vdd}
Vp1   p1   0 {vdd}
Vp2   p2   0 {vdd}
Vp3   p3   0 {vdd}
Vp4   p4   0 {vdd}
Vp5   p5   0 0

* SCLK at 25 MHz, 500 ps edges, six rising edges after the first LE pulse
Vsclk sclk 0 pwl(0 0
+ 79.75n 0 80.25n {vdd} 99.75n {vdd} 100.25n 0
+ 119.75n 0 120.25n {vdd} 139.75n {vdd} 140.25n 0
+ 159.75n 0 160.25n {vdd} 179.75n {vdd} 180.25n 0
+ 199.75n 0 200.25n {vdd} 219.75n {vdd} 220.25n 0
+ 239.75n 0 240.25n {vdd} 259.75n {vdd} 260.25n 0
+ 279.75n 0 280.25n {vdd} 299.75n {vdd} 300.25n 0)

* 32 (100000), D5 first, changed on the falling edges
Vsdi sdi 0 pwl(0 0
+ 59.75n 0 60.25n {vdd} 99.75n {vdd} 100.25n 0)

* LE pulses of 50 ns
Vle le 0 pwl(0 0
+ 9.75n 0 10.25n {vdd} 59.75n {vdd} 60.25n 0
+ 309.75n 0 310.25n {vdd} 359.75n {vdd} 360.25n 0)

Xdut in out sclk sdi sdo le ps p0 p1 p2 p3 p4 p5 rstn vdd 0 atten_ip

* -10 dBm carrier from 50 ohm, 50 ohm load
Vsource src 0 sin(0 0.2 {carrier})
Rsource src in  50
Rload   out 0   50

* A second chain on the same state nets is fed the opposite carrier. Half
* the difference of the outputs is the carrier's envelope alone, and half
* their sum the switching transient.
Xopposite in_opposite out_opposite xdut.d0 xdut.d1 xdut.d2 xdut.d3 xdut.d4 xdut.d5 vdd 0 atten_top
Vopposite src_opposite 0 sin(0 -0.2 {carrier})
Ropposite src_opposite in_opposite 50
Rload_opposite out_opposite 0 50

.control
set num_threads=1
set filetype=ascii
save v(out) v(out_opposite)
tran $&max_step 420n 0 $&max_step
let first_edge = 0*time + 10n
let edge_spacing = 0*time + 300n
let le_width = 0*time + 50n
let word_count = 0*time + 3
let word_0 = 0*time + 63
let word_1 = 0*time + 31
let word_2 = 0*time + 32
write glitch_serial.raw v(out) v(out_opposite) first_edge edge_spacing le_width word_count word_0 word_1 word_2
.endc

.end
