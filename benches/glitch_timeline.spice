* ==========================================================================
* glitch_timeline.spice   words and LE edges of the glitch decks
* ==========================================================================

* Parameters of the glitch decks

.param carrier=2e9

* States from reset (63): 63 to 0, 0 to 63, 63 to 31, 31 to 32, 32 to 31
.param state_0=63
.param state_1=0
.param state_2=63
.param state_3=31
.param state_4=32
.param state_5=31

* Rising edges of LE, pulse width and run length
.param edge_1=10n
.param spacing=85n
.param width=50n
.param edge_2={edge_1+spacing}
.param edge_3={edge_1+2*spacing}
.param edge_4={edge_1+3*spacing}
.param edge_5={edge_1+4*spacing}
.param stop={edge_1+5*spacing}
.csparam stop={stop}
.csparam edge_1={edge_1}
.csparam spacing={spacing}
.csparam width={width}
.csparam state_0={state_0}
.csparam state_1={state_1}
.csparam state_2={state_2}
.csparam state_3={state_3}
.csparam state_4={state_4}
.csparam state_5={state_5}

* Maximum step, 1/20 of a carrier period
.param max_step=25p
.csparam max_step={max_step}

.func level(code, weight) {vdd*(floor(code/weight)%2)}
