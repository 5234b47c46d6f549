* ==========================================================================
* atten_wire.spice   estimated RF wire load between sections
* ==========================================================================

* About 50 um of 6 um wide metal 3 beside a section that stays schematic
.subckt atten_wire a b vss
R1  a b    0.15
C1  a vss  4f
C2  b vss  4f
.ends atten_wire
