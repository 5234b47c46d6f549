v {xschem version=3.4.7 file_version=1.2
************************************************************
* atten_8t.sch
* Tracking 8 dB section of the 16 dB bit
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
T {R1A, R1B, R2 and CC are centred with the inductors around the 16 dB bit on the} 460 -740 0 0 0.25 0.25 {}
T {chain over the five corners and three crossings, extracted. Their units are} 460 -715 0 0 0.25 0.25 {}
T {in parallel because the head resistance dominates short wide units.} 460 -690 0 0 0.25 0.25 {}
T {MS1 is about 4.3 ohm when on. Its reference loss follows the MOS corner, as MS3A and MS3B do.} 460 -1060 0 0 0.25 0.25 {}
T {It is driven from vcn and conducts in the reference state.} 460 -1030 0 0 0.25 0.25 {}
T {Its 4 fingers of 52 um are drawn long, because every extracted finger is a device. Its width,} 460 -1000 0 0 0.25 0.25 {}
T {like those of MS3A, MS3B, MCA and MCB, was centred on the chain with the passives.} 460 -975 0 0 0.25 0.25 {}
T {Shunt arm} -260 -480 0 0 0.5 0.5 {layer=4}
T {R2 is set with R1A and R1B for the step,} 460 -350 0 0 0.25 0.25 {}
T {with the switch resistance absorbed.} 460 -325 0 0 0.25 0.25 {}
T {Its units are in parallel for the same reason as R1A and R1B.} 460 -300 0 0 0.25 0.25 {}
T {CC trims the phase compensation that MCA and MCB carry, at the smallest MIM side of 2 um.} 460 -275 0 0 0.25 0.25 {}
T {MS2A and MS2B in series halve the off swing on each (compression).} 460 -130 0 0 0.25 0.25 {}
T {Their on resistance, about 15% of the shunt arm, is balanced by MS3A and MS3B.} 460 -100 0 0 0.25 0.25 {}
T {Each has 4 fingers of 60 um, for the same reason as MS1.} 460 -70 0 0 0.25 0.25 {}
T {The gate resistors (RG) exceed ten times the gate reactance at 1 GHz,} 460 230 0 0 0.25 0.25 {}
T {to let the gate follow the RF swing, and stay low enough for settling.} 460 260 0 0 0.25 0.25 {}
T {The body resistors (RB) exceed ten times the body junction reactance at 1 GHz.} 460 290 0 0 0.25 0.25 {}
T {The bodies b1, b2a, b2b and the deep n-well dnw are ports. Their well junctions} 460 320 0 0 0.25 0.25 {}
T {sit in atten_8t_wells beside each instance, because Magic extracts none.} 460 345 0 0 0.25 0.25 {}
T {RM holds the stack middle node at DC ground.} 460 150 0 0 0.25 0.25 {}
T {Deep n-well bias} 1740 -720 0 0 0.5 0.5 {layer=4}
T {RDNW ties the deep n-well to vdd. At about 25 kohm it puts the well's pole} 2000 -640 0 0 0.25 0.25 {}
T {above the 1 MHz supply ripple, so the well follows the ripple as the S21 estimate assumes.} 2000 -615 0 0 0.25 0.25 {}
N -370 -700 -350 -700 {lab=a}
N 350 -700 370 -700 {lab=b}
N -320 -740 -320 -720 {lab=vss}
N 320 -740 320 -720 {lab=vss}
N 0 -1050 0 -1030 {lab=a}
N 0 -970 0 -950 {lab=b}
N -110 -1000 -70 -1000 {lab=g1}
N -70 -1000 -40 -1000 {lab=g1}
N -190 -1000 -170 -1000 {lab=vcn}
N -140 -1040 -140 -1020 {lab=vss}
N 0 -1000 140 -1000 {lab=b1}
N 140 -1000 200 -1000 {lab=b1}
N 140 -1000 140 -960 {lab=b1}
N 140 -900 140 -880 {lab=vss}
N 160 -930 160 -880 {lab=vss}
N 140 -880 160 -880 {lab=vss}
N 0 -700 0 -340 {lab=m}
N -290 -700 -250 -700 {lab=na}
N 250 -700 290 -700 {lab=nb}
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
N 140 -70 140 -30 {lab=b2a}
N 140 30 140 50 {lab=vss}
N 160 0 160 50 {lab=vss}
N 140 50 160 50 {lab=vss}
N 0 320 0 340 {lab=vss}
N -110 290 -70 290 {lab=g2b}
N -70 290 -40 290 {lab=g2b}
N -190 290 -170 290 {lab=vc}
N -140 250 -140 270 {lab=vss}
N 0 290 140 290 {lab=b2b}
N 140 290 200 290 {lab=b2b}
N 140 290 140 330 {lab=b2b}
N 140 390 140 410 {lab=vss}
N 160 360 160 410 {lab=vss}
N 140 410 160 410 {lab=vss}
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
N 2620 -1030 2620 -1050 {lab=na}
N 2620 -970 2620 -950 {lab=m}
N 2580 -1000 2540 -1000 {lab=g3a}
N 2620 -1000 2680 -1000 {lab=b3}
N 2400 -1030 2400 -1050 {lab=vdd}
N 2400 -970 2400 -950 {lab=g3a}
N 2380 -1000 2340 -1000 {lab=vss}
N 2620 -730 2620 -750 {lab=m}
N 2620 -670 2620 -650 {lab=nb}
N 2580 -700 2540 -700 {lab=g3b}
N 2620 -700 2680 -700 {lab=b3}
N 2400 -730 2400 -750 {lab=vdd}
N 2400 -670 2400 -650 {lab=g3b}
N 2380 -700 2340 -700 {lab=vss}
N 2850 -880 2850 -900 {lab=b3}
N 2850 -820 2850 -800 {lab=vss}
N 2830 -850 2790 -850 {lab=vss}
N 3320 -1030 3320 -1050 {lab=a}
N 3320 -970 3320 -950 {lab=pa}
N 3280 -1000 3240 -1000 {lab=gma}
N 3320 -1000 3380 -1000 {lab=bpa}
N 3100 -1030 3100 -1050 {lab=vss}
N 3100 -970 3100 -950 {lab=gma}
N 3080 -1000 3040 -1000 {lab=vss}
N 3320 -730 3320 -750 {lab=pa}
N 3320 -670 3320 -650 {lab=vss}
N 3280 -700 3240 -700 {lab=gpa}
N 3320 -700 3380 -700 {lab=bpa}
N 3100 -730 3100 -750 {lab=vc}
N 3100 -670 3100 -650 {lab=gpa}
N 3080 -700 3040 -700 {lab=vss}
N 3550 -880 3550 -900 {lab=bpa}
N 3550 -820 3550 -800 {lab=vss}
N 3530 -850 3490 -850 {lab=vss}
N 4020 -1030 4020 -1050 {lab=b}
N 4020 -970 4020 -950 {lab=pb}
N 3980 -1000 3940 -1000 {lab=gmb}
N 4020 -1000 4080 -1000 {lab=bpb}
N 3800 -1030 3800 -1050 {lab=vss}
N 3800 -970 3800 -950 {lab=gmb}
N 3780 -1000 3740 -1000 {lab=vss}
N 4020 -730 4020 -750 {lab=pb}
N 4020 -670 4020 -650 {lab=vss}
N 3980 -700 3940 -700 {lab=gpb}
N 4020 -700 4080 -700 {lab=bpb}
N 3800 -730 3800 -750 {lab=vc}
N 3800 -670 3800 -650 {lab=gpb}
N 3780 -700 3740 -700 {lab=vss}
N 4250 -880 4250 -900 {lab=bpb}
N 4250 -820 4250 -800 {lab=vss}
N 4230 -850 4190 -850 {lab=vss}
C {devices/iopin.sym} -1100 -900 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -1100 -870 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -1100 -840 0 0 {name=p3 lab=vc}
C {devices/ipin.sym} -1100 -810 0 0 {name=p4 lab=vcn}
C {devices/iopin.sym} -1100 -780 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -1100 -750 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -1100 -720 0 0 {name=p7 lab=b1}
C {devices/iopin.sym} -1100 -690 0 0 {name=p8 lab=b2a}
C {devices/iopin.sym} -1100 -660 0 0 {name=p9 lab=b2b}
C {devices/iopin.sym} -1100 -630 0 0 {name=p10 lab=dnw}
C {sky130_fd_pr/res_high_po.sym} -320 -700 1 0 {name=R1A[4:0]
W=5.73
L=0.52
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 320 -700 1 0 {name=R1B[4:0]
W=5.73
L=0.52
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -370 -700 0 0 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 370 -700 0 1 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -320 -740 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -1000 0 0 {name=MS1
W=208
L=0.15
nf=4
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
C {devices/lab_wire.sym} 200 -1000 0 0 {name=l17 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 140 -880 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -140 -290 0 0 {name=R2[2:0]
W=5.73
L=1.06
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -290 0 0 {name=CC
model=cap_mim_m3_1
W=2.0
L=2.0
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -180 -290 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -70 0 0 {name=MS2A
W=240
L=0.15
nf=4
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
C {devices/lab_wire.sym} 200 -70 0 0 {name=l24 sig_type=std_logic lab=b2a}
C {devices/lab_pin.sym} 140 50 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 290 0 0 {name=MS2B
W=240
L=0.15
nf=4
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
C {devices/lab_wire.sym} 200 290 0 0 {name=l31 sig_type=std_logic lab=b2b}
C {devices/lab_pin.sym} 140 410 0 0 {name=l32 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 1800 -650 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1800 -500 0 0 {name=l39 sig_type=std_logic lab=dnw}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1000 0 0 {name=MS3A
W=165
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1050 0 1 {name=l100 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2620 -950 0 1 {name=l101 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 2540 -1000 0 0 {name=l102 sig_type=std_logic lab=g3a}
C {devices/lab_pin.sym} 2680 -1000 0 1 {name=l103 sig_type=std_logic lab=b3}
C {sky130_fd_pr/res_high_po.sym} 2400 -1000 0 0 {name=RG3A
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -1050 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 -950 0 1 {name=l105 sig_type=std_logic lab=g3a}
C {devices/lab_pin.sym} 2340 -1000 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -700 0 0 {name=MS3B
W=165
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2620 -750 0 1 {name=l107 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 2620 -650 0 1 {name=l108 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2540 -700 0 0 {name=l109 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 2680 -700 0 1 {name=l110 sig_type=std_logic lab=b3}
C {sky130_fd_pr/res_high_po.sym} 2400 -700 0 0 {name=RG3B
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -750 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 -650 0 1 {name=l112 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 2340 -700 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2850 -850 0 0 {name=RB3
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2850 -900 0 1 {name=l114 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2850 -800 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2790 -850 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1000 0 0 {name=MCA
W=375
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3320 -1050 0 1 {name=l117 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 3320 -950 0 1 {name=l118 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 3240 -1000 0 0 {name=l119 sig_type=std_logic lab=gma}
C {devices/lab_pin.sym} 3380 -1000 0 1 {name=l120 sig_type=std_logic lab=bpa}
C {sky130_fd_pr/res_high_po.sym} 3100 -1000 0 0 {name=RGMA
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -1050 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 -950 0 1 {name=l122 sig_type=std_logic lab=gma}
C {devices/lab_pin.sym} 3040 -1000 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -700 0 0 {name=MPA
W=100
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3320 -750 0 1 {name=l124 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 3320 -650 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3240 -700 0 0 {name=l126 sig_type=std_logic lab=gpa}
C {devices/lab_pin.sym} 3380 -700 0 1 {name=l127 sig_type=std_logic lab=bpa}
C {sky130_fd_pr/res_high_po.sym} 3100 -700 0 0 {name=RGPA
W=0.35
L=2.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -750 0 1 {name=l128 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 3100 -650 0 1 {name=l129 sig_type=std_logic lab=gpa}
C {devices/lab_pin.sym} 3040 -700 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3550 -850 0 0 {name=RBPA
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3550 -900 0 1 {name=l131 sig_type=std_logic lab=bpa}
C {devices/lab_pin.sym} 3550 -800 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3490 -850 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -1000 0 0 {name=MCB
W=375
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4020 -1050 0 1 {name=l134 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 4020 -950 0 1 {name=l135 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3940 -1000 0 0 {name=l136 sig_type=std_logic lab=gmb}
C {devices/lab_pin.sym} 4080 -1000 0 1 {name=l137 sig_type=std_logic lab=bpb}
C {sky130_fd_pr/res_high_po.sym} 3800 -1000 0 0 {name=RGMB
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3800 -1050 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 -950 0 1 {name=l139 sig_type=std_logic lab=gmb}
C {devices/lab_pin.sym} 3740 -1000 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -700 0 0 {name=MPB
W=100
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4020 -750 0 1 {name=l141 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 4020 -650 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3940 -700 0 0 {name=l143 sig_type=std_logic lab=gpb}
C {devices/lab_pin.sym} 4080 -700 0 1 {name=l144 sig_type=std_logic lab=bpb}
C {sky130_fd_pr/res_high_po.sym} 3800 -700 0 0 {name=RGPB
W=0.35
L=2.25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3800 -750 0 1 {name=l145 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 3800 -650 0 1 {name=l146 sig_type=std_logic lab=gpb}
C {devices/lab_pin.sym} 3740 -700 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4250 -850 0 0 {name=RBPB
W=0.35
L=20.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4250 -900 0 1 {name=l148 sig_type=std_logic lab=bpb}
C {devices/lab_pin.sym} 4250 -800 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4190 -850 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -250 -700 0 1 {name=l151 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 250 -700 0 0 {name=l152 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 0 -700 0 1 {name=l153 sig_type=std_logic lab=m}
C {devices/iopin.sym} -1100 -600 0 0 {name=p11 lab=b3}
C {devices/iopin.sym} -1100 -570 0 0 {name=p12 lab=bpa}
C {devices/iopin.sym} -1100 -540 0 0 {name=p13 lab=bpb}
L 4 2340 -1160 4400 -1160 {}
T {Balance switches} 2340 -1200 0 0 0.5 0.5 {layer=4}
T {MS3A and MS3B are always on. They give each series arm the share of nfet_01v8 on resistance that MS1 and the stack give} 2340 -560 0 0 0.25 0.25 {}
T {the reference state and the shunt arm, so the step holds when the MOS corner moves against the resistors.} 2340 -535 0 0 0.25 0.25 {}
T {Their gate resistors are long, because these gates never switch and a short one wastes signal in the reference state.} 2340 -510 0 0 0.25 0.25 {}
T {Port compensation} 3300 -1200 0 0 0.5 0.5 {layer=4}
T {MCA and MCB are held off and act as capacitors of the switches' own kind. MPA and MPB ground them in the attenuating} 3300 -460 0 0 0.25 0.25 {}
T {state, whose lag against the ports then tracks the lead of MS1's off capacitance and the reference lag of the off stack.} 3300 -435 0 0 0.25 0.25 {}
T {The bodies b3, bpa and bpb are ports, with their well junctions in atten_8t_wells.} 3300 -410 0 0 0.25 0.25 {}
