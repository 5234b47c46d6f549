driver: control driver under the 16 dB bit's load, rail error
* ==========================================================================
* driver.sp   atten_drv loaded by the 16 dB bit, rail error
* ==========================================================================

.include ../spice/atten_ind.spice
.include ../spice/atten_wire.spice
.include ../spice/atten_16.spice

.param vdd=1.8
.param rise_at=10n
.param fall_at=110n
.param settle=40n
.csparam supply={vdd}
.csparam rise_check={rise_at+settle}
.csparam fall_check={fall_at+settle}
.csparam stop={fall_at+settle+10n}

* Supply
Vsupply vdd 0 {vdd}

* D from 1 kohm, 100 ps edges centred on rise_at and fall_at
Vdata p 0 pwl(0 0  {rise_at-50p} 0  {rise_at+50p} {vdd}  {fall_at-50p} {vdd}  {fall_at+50p} 0)
Rdata p d 1k

* 16 dB bit between 50 ohm ports, its own driver under test
Xdut a b d vdd 0 atten_16
Rport1 a 0 50
Rport2 b 0 50

.control
set num_threads=1
save v(xdut.vc) v(xdut.vcn)
tran 20p $&stop

* Levels 40 ns after each edge
meas tran vc_after_rise  find v(xdut.vc)  at=$&rise_check
meas tran vcn_after_rise find v(xdut.vcn) at=$&rise_check
meas tran vc_after_fall  find v(xdut.vc)  at=$&fall_check
meas tran vcn_after_fall find v(xdut.vcn) at=$&fall_check

* Distance from the rail each output must reach
let errors = vector(4)
let errors[0] = abs(supply - vc_after_rise)
let errors[1] = abs(vcn_after_rise)
let errors[2] = abs(vc_after_fall)
let errors[3] = abs(supply - vcn_after_fall)
let rail_error_pct = 100 * vecmax(errors) / supply
print rail_error_pct
.endc

.end
