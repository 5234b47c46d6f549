* ==========================================================================
* atten_model.spice   Verilog-A model of the chain
* ==========================================================================
* The cards atten_0p5_fit to atten_8t_fit and the parameters g_return and
* c_return come from the model bench's fit at the corner, included first.
* The state pins drive the sections directly, because each section's fit
* already holds its driver's load on the gates.

.include atten_wire.spice

.model atten_ind_0p4n atten_lind l=0.4n q=12 f_q=2e9
.model atten_ind_0p5n atten_lind l=0.5n q=12 f_q=2e9
.model atten_ind_0p6n atten_lind l=0.6n q=12 f_q=2e9
.model atten_ind_0p57n atten_lind l=0.57n q=12 f_q=2e9
.model atten_ind_0p9n atten_lind l=0.9n q=12 f_q=2e9
.model atten_ind_1p0n atten_lind l=1.0n q=12 f_q=2e9

.subckt atten_model rfin rfout d0 d1 d2 d3 d4 d5 vdd vss

* Cascade 4, 0.5, 1, 8, 2, 16 dB, as in atten_top
Nbit4    rfin n1  d3 vss   atten_4_fit
Xwire1   n1   n2  vss      atten_wire
Nind1    n2   n3           atten_ind_0p4n
Nbit0p5  n3   d0  vss      atten_0p5_fit
Nind2    n3   n4           atten_ind_0p5n
Nbit1    n4   d1  vss      atten_1_fit
Nind3    n4   n6           atten_ind_0p6n
Nbit8    n6   n7  d4 vss   atten_8_fit
Nind4    n7   n9           atten_ind_0p6n
Xwire4   n9   n10 vss      atten_wire
Nbit2    n10  n11 d2 vss   atten_2_fit
Xwire5   n11  n12 vss      atten_wire
Nind5    n12  n14          atten_ind_1p0n

* 16 dB bit: two tracking 8 dB sections and their link
Nbit16a  n14  m1  d5 vss   atten_8t_fit
Nlink    m1   m2           atten_ind_0p9n
Nbit16b  m2   n15 d5 vss   atten_8t_fit

* Output inductor
Nind6    n15  rfout        atten_ind_0p57n

* Port DC returns
Rreturn_in   rfin  vss {1/g_return}
Creturn_in   rfin  vss {c_return}
Rreturn_out  rfout vss {1/g_return}
Creturn_out  rfout vss {c_return}
.ends atten_model
