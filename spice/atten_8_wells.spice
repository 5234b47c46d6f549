* ==========================================================================
* atten_8_wells.spice   well junctions of one atten_8
* ==========================================================================

* Magic extracts no junction for an isolated p-well or for the deep n-well,
* so these diodes sit beside every atten_8 instance. Areas in um2 and
* perimeters in um are measured on the GDS that layout/atten_8.tcl writes.
* Each p-well is a pocket of a deep n-well inside its n-well ring and
* walls: MS1 4.79 x 43.30 um (207.4 um2, 96.18 um), MS2A and MS2B each
* 4.79 x 63.30 um (303.2 um2, 136.18 um), MS3A with MS3B 13.36 x 78.30 um
* (1046.1 um2, 183.32 um), and MCA with MPA, and MCB with MPB, each
* 16.24 x 68.93 um (1119.4 um2, 170.34 um). The three deep n-wells, joined
* in metal, are 53.87 x 74.13, 18.56 x 83.50 and 20.48 x 68.50 um, together
* 6946.1 um2 and 638.08 um.
*
* The p-well diodes are entered with area 1e-6 and their drawn area moved
* into the perimeter at 0.895 um per um2, which keeps the capacitance within
* 1% from 1.62 to 1.98 V of reverse bias. The kit's pw2dn model divides its
* series resistance by the area, and at the drawn area that leaves about
* 1e-12 ohm, which turns solver rounding into body current.
.subckt atten_8_wells b1 b2a b2b b3 bpa bpb dnw vss
Xbody1   b1  dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=281.80
Xbody2a  b2a dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=407.54
Xbody2b  b2b dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=407.54
Xbody3   b3  dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1119.58
Xbodypa  bpa dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1172.20
Xbodypb  bpb dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=1172.20
Xdnw     vss dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=6946.1 perim=638.08
.ends atten_8_wells
