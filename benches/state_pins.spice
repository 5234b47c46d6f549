* ==========================================================================
* state_pins.spice   static state pins from parameter state, 1 kohm
* ==========================================================================

Vbit0 p0 0 {vdd*(state%2)}
Vbit1 p1 0 {vdd*(floor(state/2)%2)}
Vbit2 p2 0 {vdd*(floor(state/4)%2)}
Vbit3 p3 0 {vdd*(floor(state/8)%2)}
Vbit4 p4 0 {vdd*(floor(state/16)%2)}
Vbit5 p5 0 {vdd*(floor(state/32)%2)}
Rbit0 p0 d0 1k
Rbit1 p1 d1 1k
Rbit2 p2 d2 1k
Rbit3 p3 d3 1k
Rbit4 p4 d4 1k
Rbit5 p5 d5 1k
