* ==============================================================================
*  edit.spice  small netlist of the knob edit test
* ==============================================================================

.subckt atten_4 a b vc vcn vdd vss
XR1A[1] a m vss sky130_fd_pr__res_high_po W=5.73 L=0.695 mult=1 m=1
XR1A[0] a m vss sky130_fd_pr__res_high_po W=5.73 L=0.695 mult=1 m=1
XR1B[1] m b vss sky130_fd_pr__res_high_po W=5.73 L=0.695 mult=1 m=1
XR1B[0] m b vss sky130_fd_pr__res_high_po W=5.73 L=0.695 mult=1 m=1
XRG1 vcn g1 vss sky130_fd_pr__res_high_po W=0.35 L=2.25 mult=1 m=1
XR2 x m vss sky130_fd_pr__res_high_po W=5.73
+ L=1.775 mult=1 m=1
XCC m x sky130_fd_pr__cap_mim_m3_1 W=5.59 L=5.59 MF=1 m=1
XMS1 a g1 b b1 sky130_fd_pr__nfet_01v8 L=0.15 W=400 nf=80 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt atten_8 a b vc vcn vdd vss b1 b2a b2b dnw
X1 g1__a_n369_n5088t0 vcn__label4xt0 vss__label2xt14 sky130_fd_pr__res_high_po_0p35 l=2.25
X4 a__label0xt10 m__a_n11137_n8945t5 vss__label2xt12 sky130_fd_pr__res_high_po_5p73 l=0.94
X5 m__a_n11137_n8945t7 x__a_n11137_n9645t11 vss__label2xt15 sky130_fd_pr__res_high_po_5p73 l=1.5
X16 m__a_n11137_n8945t16 x__a_n11137_n9645t0 sky130_fd_pr__cap_mim_m3_1 l=18.26 w=18.26
X21 b__label1xt8 m__a_n11137_n8945t10 vss__label2xt22 sky130_fd_pr__res_high_po_5p73 l=0.94
X43 a__label0xt12 m vss__label2xt21 sky130_fd_pr__res_high_po_5p73 l=0.94
X44 m__a_n11137_n8945t3 a__label0xt13 vss__label2xt21 sky130_fd_pr__res_high_po_5p73 l=0.94
Rw1 m__a_n11137_n8945t5 m__a_n11137_n8945t7 0.4
.ends atten_8

.subckt atten_top rfin rfout
Xind4    n7   n9                    atten_ind henry=0.6n
Xind5    n12  n14                   atten_ind henry=0.6n
.ends atten_top
