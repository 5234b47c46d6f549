v {xschem version=3.4.7 file_version=1.2
************************************************************
* atten_2.sch
* 2 dB switched T section
************************************************************
}
G {}
K {}
V {}
S {}
E {}
L 4 -1120 -940 -880 -940 {}
L 4 -260 -1120 1240 -1120 {}
L 4 -260 -440 1240 -440 {}
L 4 1740 -680 2360 -680 {}
T {Ports} -1120 -980 0 0 0.5 0.5 {layer=4}
T {Series arm} -260 -1160 0 0 0.5 0.5 {layer=4}
T {R1A and R1B are pad values centred over the whole chain, with the} 460 -740 0 0 0.25 0.25 {}
T {switch resistance absorbed. Their units are in parallel because the} 460 -715 0 0 0.25 0.25 {}
T {head resistance dominates short wide units.} 460 -690 0 0 0.25 0.25 {}
T {MS1 is about 1.9 ohm when on, for 0.2 dB of reference loss.} 460 -1060 0 0 0.25 0.25 {}
T {It is driven from vcn and conducts in the reference state.} 460 -1030 0 0 0.25 0.25 {}
T {Shunt arm} -260 -480 0 0 0.5 0.5 {layer=4}
T {R2 is a pad value centred over the whole chain,} 460 -350 0 0 0.25 0.25 {}
T {with the switch resistance absorbed.} 460 -325 0 0 0.25 0.25 {}
T {CC is the phase compensation, sized from the section phase equation.} 460 -300 0 0 0.25 0.25 {}
T {MS2A and MS2B in series halve the off swing on each (compression).} 460 -130 0 0 0.25 0.25 {}
T {Their width keeps the on resistance near 5% of R2 (corner drift).} 460 -100 0 0 0.25 0.25 {}
T {The gate resistors (RG) exceed ten times the gate reactance at 1 GHz,} 460 230 0 0 0.25 0.25 {}
T {to let the gate follow the RF swing, and stay low enough for settling.} 460 260 0 0 0.25 0.25 {}
T {The body resistors (RB) exceed ten times the body junction reactance at 1 GHz.} 460 290 0 0 0.25 0.25 {}
T {The diodes DB are junction estimates of the isolated p-wells.} 460 320 0 0 0.25 0.25 {}
T {Each is entered with area 1e-6 and its drawn area moved into the perimeter (0.895 um per um2).} 460 345 0 0 0.25 0.25 {}
T {The kit's pw2dn model divides its series resistance by the area, which leaves about} 460 370 0 0 0.25 0.25 {}
T {1e-12 ohm and turns solver rounding into body current. The capacitance is unchanged.} 460 395 0 0 0.25 0.25 {}
T {RM holds the stack middle node at DC ground.} 460 150 0 0 0.25 0.25 {}
T {Deep n-well bias} 1740 -720 0 0 0.5 0.5 {layer=4}
T {RDNW ties the deep n-well to vdd. At about 25 kohm it puts the well's pole} 2000 -640 0 0 0.25 0.25 {}
T {above the 1 MHz supply ripple, so the well follows the ripple as the S21 estimate assumes.} 2000 -615 0 0 0.25 0.25 {}
T {DDNW is a junction estimate of the deep n-well.} 2000 -410 0 0 0.25 0.25 {}
N -370 -700 -350 -700 {lab=a}
N 350 -700 370 -700 {lab=b}
N -320 -740 -320 -720 {lab=vss}
N 320 -740 320 -720 {lab=vss}
N -290 -700 -60 -700 {lab=m}
N -60 -700 0 -700 {lab=m}
N 0 -700 290 -700 {lab=m}
N 0 -1050 0 -1030 {lab=a}
N 0 -970 0 -950 {lab=b}
N -110 -1000 -70 -1000 {lab=g1}
N -70 -1000 -40 -1000 {lab=g1}
N -190 -1000 -170 -1000 {lab=vcn}
N -140 -1040 -140 -1020 {lab=vss}
N 0 -1000 140 -1000 {lab=b1}
N 140 -1000 200 -1000 {lab=b1}
N 200 -1000 280 -1000 {lab=b1}
N 280 -1000 280 -960 {lab=b1}
N 140 -1000 140 -960 {lab=b1}
N 140 -900 140 -880 {lab=vss}
N 160 -930 160 -880 {lab=vss}
N 140 -880 160 -880 {lab=vss}
N 280 -900 280 -880 {lab=dnw}
N 0 -700 0 -340 {lab=m}
N -140 -340 0 -340 {lab=m}
N 0 -340 140 -340 {lab=m}
N 140 -340 140 -320 {lab=m}
N -140 -340 -140 -320 {lab=m}
N -140 -260 -140 -240 {lab=x}
N -140 -240 0 -240 {lab=x}
N 140 -260 140 -240 {lab=x}
N 0 -240 140 -240 {lab=x}
N -180 -290 -160 -290 {lab=vss}
N -110 -70 -70 -70 {lab=g2a}
N -70 -70 -40 -70 {lab=g2a}
N -190 -70 -170 -70 {lab=vc}
N -140 -110 -140 -90 {lab=vss}
N 0 -70 140 -70 {lab=b2a}
N 140 -70 200 -70 {lab=b2a}
N 200 -70 280 -70 {lab=b2a}
N 280 -70 280 -30 {lab=b2a}
N 140 -70 140 -30 {lab=b2a}
N 140 30 140 50 {lab=vss}
N 160 0 160 50 {lab=vss}
N 140 50 160 50 {lab=vss}
N 280 30 280 50 {lab=dnw}
N 0 320 0 340 {lab=vss}
N -110 290 -70 290 {lab=g2b}
N -70 290 -40 290 {lab=g2b}
N -190 290 -170 290 {lab=vc}
N -140 250 -140 270 {lab=vss}
N 0 290 140 290 {lab=b2b}
N 140 290 200 290 {lab=b2b}
N 200 290 280 290 {lab=b2b}
N 280 290 280 330 {lab=b2b}
N 140 290 140 330 {lab=b2b}
N 140 390 140 410 {lab=vss}
N 160 360 160 410 {lab=vss}
N 140 410 160 410 {lab=vss}
N 280 390 280 410 {lab=dnw}
N 0 -240 0 -180 {lab=x}
N 0 -180 0 -100 {lab=x}
N 0 -40 0 10 {lab=y}
N 0 10 0 110 {lab=y}
N 0 110 0 260 {lab=y}
N 0 110 60 110 {lab=y}
N 60 110 60 140 {lab=y}
N 60 200 60 220 {lab=vss}
N 40 170 40 220 {lab=vss}
N 40 220 60 220 {lab=vss}
N 1800 -650 1800 -630 {lab=vdd}
N 1760 -600 1780 -600 {lab=vss}
N 1800 -570 1800 -500 {lab=dnw}
N 1800 -500 1800 -430 {lab=dnw}
N 1800 -370 1800 -350 {lab=vss}
C {devices/iopin.sym} -1100 -900 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -1100 -870 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -1100 -840 0 0 {name=p3 lab=vc}
C {devices/ipin.sym} -1100 -810 0 0 {name=p4 lab=vcn}
C {devices/iopin.sym} -1100 -780 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -1100 -750 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -320 -700 1 0 {name=R1A[19:0]
W=5.73
L=0.989
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 320 -700 1 0 {name=R1B[19:0]
W=5.73
L=0.989
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -370 -700 0 0 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 370 -700 0 1 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -320 -740 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -60 -700 0 0 {name=l11 sig_type=std_logic lab=m}
C {sky130_fd_pr/nfet_01v8.sym} -20 -1000 0 0 {name=MS1
W=400
L=0.15
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 0 -1050 0 1 {name=l12 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 0 -950 0 1 {name=l13 sig_type=std_logic lab=b}
C {sky130_fd_pr/res_high_po.sym} -140 -1000 1 0 {name=RG1
W=0.35
L=2.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -70 -1000 0 0 {name=l14 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -190 -1000 0 0 {name=l15 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -140 -1040 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 -930 0 1 {name=RB1
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/diode.sym} 280 -930 2 1 {name=DB1
model=model__parasitic__diode_pw2dn
area=1e-6
perim=1267.5
spiceprefix=X}
C {devices/lab_wire.sym} 200 -1000 0 0 {name=l17 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 140 -880 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -880 0 1 {name=l19 sig_type=std_logic lab=dnw}
C {sky130_fd_pr/res_high_po.sym} -140 -290 0 0 {name=R2
W=5.73
L=1.970
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -290 0 0 {name=CC
model=cap_mim_m3_1
W=2.98
L=2.98
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -180 -290 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -70 0 0 {name=MS2A
W=140
L=0.15
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -140 -70 1 0 {name=RG2A
W=0.35
L=2.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -70 -70 0 0 {name=l21 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} -190 -70 0 0 {name=l22 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -140 -110 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 0 0 1 {name=RB2A
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/diode.sym} 280 0 2 1 {name=DB2A
model=model__parasitic__diode_pw2dn
area=1e-6
perim=468.3
spiceprefix=X}
C {devices/lab_wire.sym} 200 -70 0 0 {name=l24 sig_type=std_logic lab=b2a}
C {devices/lab_pin.sym} 140 50 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 50 0 1 {name=l26 sig_type=std_logic lab=dnw}
C {sky130_fd_pr/nfet_01v8.sym} -20 290 0 0 {name=MS2B
W=140
L=0.15
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 0 340 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -140 290 1 0 {name=RG2B
W=0.35
L=2.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -70 290 0 0 {name=l28 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} -190 290 0 0 {name=l29 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -140 250 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 360 0 1 {name=RB2B
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/diode.sym} 280 360 2 1 {name=DB2B
model=model__parasitic__diode_pw2dn
area=1e-6
perim=468.3
spiceprefix=X}
C {devices/lab_wire.sym} 200 290 0 0 {name=l31 sig_type=std_logic lab=b2b}
C {devices/lab_pin.sym} 140 410 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 410 0 1 {name=l33 sig_type=std_logic lab=dnw}
C {devices/lab_wire.sym} 0 -180 0 0 {name=l34 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 0 10 0 0 {name=l35 sig_type=std_logic lab=y}
C {sky130_fd_pr/res_high_po.sym} 60 170 0 0 {name=RM
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 0 0 {name=RDNW
W=0.35
L=26.8
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/diode.sym} 1800 -400 0 0 {name=DDNW
model=model__parasitic__diode_ps2dn
area=1360
perim=204
spiceprefix=X}
C {devices/lab_pin.sym} 1800 -650 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1800 -500 0 0 {name=l39 sig_type=std_logic lab=dnw}
C {devices/lab_pin.sym} 1800 -350 0 1 {name=l40 sig_type=std_logic lab=vss}
