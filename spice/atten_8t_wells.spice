* ==========================================================================
* atten_8t_wells.spice   well junctions of one atten_8t
* ==========================================================================

* Magic extracts no junction for an isolated p-well or for the deep n-well,
* so these diodes sit beside every atten_8t instance. Areas in um2 and
* perimeters in um are measured on the GDS that layout/atten_8t.tcl writes.
* Each p-well is a pocket of a deep n-well inside its n-well ring and
* walls, one for each switch: MS1 4.79 x 55.30 um (264.9 um2, 120.18 um),
* MS2A and MS2B each 4.79 x 63.30 um (303.2 um2, 136.18 um), MS3A and MS3B
* each 3.83 x 85.80 um (328.6 um2, 179.26 um), MCA and MCB each
* 6.71 x 50.18 um (336.7 um2, 113.78 um), and MPA and MPB each
* 3.83 x 53.30 um (204.1 um2, 114.26 um). Body b3 holds both MS3 pockets,
* bpa those of MCA and MPA, and bpb those of MCB and MPB. The three deep
* n-wells, joined in metal, are 42.07 x 57.70, 12.76 x 88.20 and
* 14.68 x 65.70 um, together 4517.3 um2 and 562.22 um.
*
* The p-well diodes are entered with area 1e-6 and their drawn area moved
* into the perimeter at 0.895 um per um2, which keeps the capacitance within
* 1% from 1.62 to 1.98 V of reverse bias. The kit's pw2dn model divides its
* series resistance by the area, and at the drawn area that leaves about
* 1e-12 ohm, which turns solver rounding into body current.
.subckt atten_8t_wells b1 b2a b2b b3 bpa bpb dnw vss
Xbody1   b1  dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=357.25
Xbody2a  b2a dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=407.55
Xbody2b  b2b dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=407.55
Xbody3   b3  dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=946.74
Xbodypa  bpa dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=712.09
Xbodypb  bpb dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=712.09
Xdnw     vss dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=4517.3 perim=562.22
.ends atten_8t_wells
