* ==========================================================================
* atten_8_wells.spice   well junctions of one atten_8
* ==========================================================================

* Magic extracts no junction for an isolated p-well or for the deep n-well,
* so these diodes sit beside every atten_8 instance. Areas in um2 and
* perimeters in um are measured on the GDS that layout/atten_8.tcl writes.
* Each p-well is a pocket of the deep n-well inside the n-well ring and
* walls (MS1 6.71 x 53.30 um, MS2A and MS2B 6.71 x 83.30 um), and the deep
* n-well is 11.91 x 230.30 um.
*
* The p-well diodes are entered with area 1e-6 and their drawn area moved
* into the perimeter at 0.895 um per um2 (MS1 357.6 um2 and 120.02 um, each
* stack 558.9 um2 and 180.02 um), which keeps the capacitance within 1% from
* 1.62 to 1.98 V of reverse bias. The kit's pw2dn model divides its series
* resistance by the area, and at the drawn area that leaves about 1e-12 ohm,
* which turns solver rounding into body current.
.subckt atten_8_wells b1 b2a b2b dnw vss
Xbody1   b1  dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=440.1
Xbody2a  b2a dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=680.3
Xbody2b  b2b dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=680.3
Xdnw     vss dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=2742.9 perim=484.42
.ends atten_8_wells
