v {xschem version=3.4.7 file_version=1.2
************************************************************
* atten_drv.sch
* Control driver, true and complement
************************************************************
}
G {}
K {}
V {}
S {}
E {}
L 4 -720 -600 -480 -600 {}
L 4 -300 -600 600 -600 {}
T {Ports} -720 -640 0 0 0.5 0.5 {layer=4}
T {Inverter pair} -300 -640 0 0 0.5 0.5 {layer=4}
T {The inverters are minimum size because the gate resistors in the} -300 -140 0 0 0.25 0.25 {}
T {sections, not this driver, set the switching edge.} -300 -115 0 0 0.25 0.25 {}
N -160 -440 -120 -440 {lab=d}
N -160 -440 -160 -350 {lab=d}
N -160 -350 -160 -260 {lab=d}
N -160 -260 -120 -260 {lab=d}
N -200 -350 -160 -350 {lab=d}
N -80 -410 -80 -350 {lab=vcn}
N -80 -350 -80 -290 {lab=vcn}
N -80 -350 0 -350 {lab=vcn}
N -80 -490 -80 -470 {lab=vdd}
N -80 -230 -80 -210 {lab=vss}
N -80 -440 40 -440 {lab=vdd}
N -80 -260 40 -260 {lab=vss}
N 300 -440 340 -440 {lab=vcn}
N 300 -440 300 -350 {lab=vcn}
N 300 -350 300 -260 {lab=vcn}
N 300 -260 340 -260 {lab=vcn}
N 260 -350 300 -350 {lab=vcn}
N 380 -410 380 -350 {lab=vc}
N 380 -350 380 -290 {lab=vc}
N 380 -350 460 -350 {lab=vc}
N 380 -490 380 -470 {lab=vdd}
N 380 -230 380 -210 {lab=vss}
N 380 -440 500 -440 {lab=vdd}
N 380 -260 500 -260 {lab=vss}
C {devices/ipin.sym} -700 -560 0 0 {name=p1 lab=d}
C {devices/opin.sym} -700 -530 0 0 {name=p2 lab=vc}
C {devices/opin.sym} -700 -500 0 0 {name=p3 lab=vcn}
C {devices/iopin.sym} -700 -470 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -700 -440 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -440 0 0 {name=MP1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 -260 0 0 {name=MN1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -200 -350 0 0 {name=l6 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l7 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -80 -490 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -210 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -440 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -440 0 0 {name=MP2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -260 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 260 -350 0 0 {name=l12 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 460 -350 0 1 {name=l13 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 380 -490 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -440 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l17 sig_type=std_logic lab=vss}
