* ==========================================================================
* atten_ind.spice   lumped inter-stage inductor, Q of 12
* ==========================================================================

.subckt atten_ind a b henry=0.5n
* Series loss sets Q = 12 at 2 GHz
L1 a mid {henry}
R1 mid b {2*3.14159265*2e9*henry/12}
.ends atten_ind
