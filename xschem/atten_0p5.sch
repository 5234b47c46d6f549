v {xschem version=3.4.7 file_version=1.2
************************************************************
* atten_0p5.sch
* 0.5 dB shunt section
************************************************************
}
G {}
K {}
V {}
S {}
E {}
L 4 -1120 -940 -880 -940 {}
L 4 -260 -760 1240 -760 {}
L 4 1740 -680 2360 -680 {}
T {Ports} -1120 -980 0 0 0.5 0.5 {layer=4}
T {Shunt arm} -260 -800 0 0 0.5 0.5 {layer=4}
T {The series arm is the through line in the level above.} 60 -690 0 0 0.25 0.25 {}
T {R2 is a pad value centred over the whole chain,} 460 -580 0 0 0.25 0.25 {}
T {with the switch resistance absorbed.} 460 -555 0 0 0.25 0.25 {}
T {CC is the phase compensation, sized from the section phase equation.} 460 -530 0 0 0.25 0.25 {}
T {MS2A and MS2B in series halve the off swing on each (compression).} 460 -360 0 0 0.25 0.25 {}
T {Their width keeps the on resistance near 5% of R2 (corner drift).} 460 -330 0 0 0.25 0.25 {}
T {The gate resistors (RG) exceed ten times the gate reactance at 1 GHz,} 460 0 0 0 0.25 0.25 {}
T {to let the gate follow the RF swing, and stay low enough for settling.} 460 30 0 0 0.25 0.25 {}
T {The body resistors (RB) exceed ten times the body junction reactance at 1 GHz.} 460 60 0 0 0.25 0.25 {}
T {The diodes DB are junction estimates of the isolated p-wells.} 460 90 0 0 0.25 0.25 {}
T {Each is entered with area 1e-6 and its drawn area moved into the perimeter (0.895 um per um2).} 460 115 0 0 0.25 0.25 {}
T {The kit's pw2dn model divides its series resistance by the area, which leaves about} 460 140 0 0 0.25 0.25 {}
T {1e-12 ohm and turns solver rounding into body current. The capacitance is unchanged.} 460 165 0 0 0.25 0.25 {}
T {RM holds the stack middle node at DC ground.} 460 -80 0 0 0.25 0.25 {}
T {Deep n-well bias} 1740 -720 0 0 0.5 0.5 {layer=4}
T {RDNW ties the deep n-well to vdd. At about 25 kohm it puts the well's pole} 2000 -640 0 0 0.25 0.25 {}
T {above the 1 MHz supply ripple, so the well follows the ripple as the S21 estimate assumes.} 2000 -615 0 0 0.25 0.25 {}
T {DDNW is a junction estimate of the deep n-well.} 2000 -410 0 0 0.25 0.25 {}
N 0 -680 0 -570 {lab=rf}
N -140 -570 0 -570 {lab=rf}
N 0 -570 140 -570 {lab=rf}
N 140 -570 140 -550 {lab=rf}
N -140 -570 -140 -550 {lab=rf}
N -140 -490 -140 -470 {lab=x}
N -140 -470 0 -470 {lab=x}
N 140 -490 140 -470 {lab=x}
N 0 -470 140 -470 {lab=x}
N -180 -520 -160 -520 {lab=vss}
N -110 -300 -70 -300 {lab=g2a}
N -70 -300 -40 -300 {lab=g2a}
N -190 -300 -170 -300 {lab=vc}
N -140 -340 -140 -320 {lab=vss}
N 0 -300 140 -300 {lab=b2a}
N 140 -300 200 -300 {lab=b2a}
N 200 -300 280 -300 {lab=b2a}
N 280 -300 280 -260 {lab=b2a}
N 140 -300 140 -260 {lab=b2a}
N 140 -200 140 -180 {lab=vss}
N 160 -230 160 -180 {lab=vss}
N 140 -180 160 -180 {lab=vss}
N 280 -200 280 -180 {lab=dnw}
N 0 90 0 110 {lab=vss}
N -110 60 -70 60 {lab=g2b}
N -70 60 -40 60 {lab=g2b}
N -190 60 -170 60 {lab=vc}
N -140 20 -140 40 {lab=vss}
N 0 60 140 60 {lab=b2b}
N 140 60 200 60 {lab=b2b}
N 200 60 280 60 {lab=b2b}
N 280 60 280 100 {lab=b2b}
N 140 60 140 100 {lab=b2b}
N 140 160 140 180 {lab=vss}
N 160 130 160 180 {lab=vss}
N 140 180 160 180 {lab=vss}
N 280 160 280 180 {lab=dnw}
N 0 -470 0 -410 {lab=x}
N 0 -410 0 -330 {lab=x}
N 0 -270 0 -220 {lab=y}
N 0 -220 0 -120 {lab=y}
N 0 -120 0 30 {lab=y}
N 0 -120 60 -120 {lab=y}
N 60 -120 60 -90 {lab=y}
N 60 -30 60 -10 {lab=vss}
N 40 -60 40 -10 {lab=vss}
N 40 -10 60 -10 {lab=vss}
N 1800 -650 1800 -630 {lab=vdd}
N 1760 -600 1780 -600 {lab=vss}
N 1800 -570 1800 -500 {lab=dnw}
N 1800 -500 1800 -430 {lab=dnw}
N 1800 -370 1800 -350 {lab=vss}
C {devices/iopin.sym} -1100 -900 0 0 {name=p1 lab=rf}
C {devices/ipin.sym} -1100 -870 0 0 {name=p2 lab=vc}
C {devices/iopin.sym} -1100 -840 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -1100 -810 0 0 {name=p4 lab=vss}
C {devices/lab_pin.sym} 0 -680 0 1 {name=l5 sig_type=std_logic lab=rf}
C {sky130_fd_pr/res_high_po.sym} -140 -520 0 0 {name=R2
W=2.85
L=2.330
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -520 0 0 {name=CC
model=cap_mim_m3_1
W=1.50
L=1.50
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -180 -520 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -300 0 0 {name=MS2A
W=75
L=0.15
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -140 -300 1 0 {name=RG2A
W=0.35
L=9.79
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -70 -300 0 0 {name=l7 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} -190 -300 0 0 {name=l8 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -140 -340 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 -230 0 1 {name=RB2A
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/diode.sym} 280 -230 2 1 {name=DB2A
model=model__parasitic__diode_pw2dn
area=1e-6
perim=268.4
spiceprefix=X}
C {devices/lab_wire.sym} 200 -300 0 0 {name=l10 sig_type=std_logic lab=b2a}
C {devices/lab_pin.sym} 140 -180 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l12 sig_type=std_logic lab=dnw}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=MS2B
W=75
L=0.15
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 0 110 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -140 60 1 0 {name=RG2B
W=0.35
L=9.79
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -70 60 0 0 {name=l14 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} -190 60 0 0 {name=l15 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -140 20 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 130 0 1 {name=RB2B
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/diode.sym} 280 130 2 1 {name=DB2B
model=model__parasitic__diode_pw2dn
area=1e-6
perim=268.4
spiceprefix=X}
C {devices/lab_wire.sym} 200 60 0 0 {name=l17 sig_type=std_logic lab=b2b}
C {devices/lab_pin.sym} 140 180 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 180 0 1 {name=l19 sig_type=std_logic lab=dnw}
C {devices/lab_wire.sym} 0 -410 0 0 {name=l20 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 0 -220 0 0 {name=l21 sig_type=std_logic lab=y}
C {sky130_fd_pr/res_high_po.sym} 60 -60 0 0 {name=RM
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 0 0 {name=RDNW
W=0.35
L=26.8
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/diode.sym} 1800 -400 0 0 {name=DDNW
model=model__parasitic__diode_ps2dn
area=300
perim=45
spiceprefix=X}
C {devices/lab_pin.sym} 1800 -650 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1800 -500 0 0 {name=l25 sig_type=std_logic lab=dnw}
C {devices/lab_pin.sym} 1800 -350 0 1 {name=l26 sig_type=std_logic lab=vss}
