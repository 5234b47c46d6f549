* ==========================================================================
* atten_8_wells.spice   well junctions of one atten_8
* ==========================================================================

* Magic extracts no junction for an isolated p-well or for the deep n-well,
* so these diodes sit beside every atten_8 instance. Areas in um2 and
* perimeters in um are those of the drawn wells.
.subckt atten_8_wells b1 b2a b2b dnw vss
Xbody1   b1  dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=500  perim=820
Xbody2a  b2a dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=788  perim=1300
Xbody2b  b2b dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=788  perim=1300
Xdnw     vss dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=3360 perim=504
.ends atten_8_wells
