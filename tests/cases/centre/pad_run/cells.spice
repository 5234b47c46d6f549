* ==============================================================================
*  cells.spice  scaled resistors of the centring test pad
* ==============================================================================

.subckt scaled_r p n scale=1 nominal=1
R1 p n {scale*nominal}
.ends scaled_r

* The series arms are 3 % high.
.subckt pad a b
XRS1 a m scaled_r scale=1.03 nominal={series}
XRS2 m b scaled_r scale=1.03
+ nominal={series}
XRSH m 0 scaled_r nominal={shunt} scale=1
.ends pad
