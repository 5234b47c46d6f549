v {xschem version=3.4.7 file_version=1.2
************************************************************
* atten_8t.sym
* Tracking 8 dB section of the 16 dB bit
************************************************************
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
L 7 -40 -60 -40 -40 {}
L 7 0 -60 0 -40 {}
L 7 40 -60 40 -40 {}
L 7 0 40 0 60 {}
L 7 -60 40 -60 60 {}
L 7 -30 40 -30 60 {}
L 7 30 40 30 60 {}
L 7 60 40 60 60 {}
L 7 -70 -60 -70 -40 {}
L 7 70 -60 70 -40 {}
L 7 -75 40 -75 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vc dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vcn dir=in}
B 5 37.5 -62.5 42.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=b1 dir=inout}
B 5 -32.5 57.5 -27.5 62.5 {name=b2a dir=inout}
B 5 27.5 57.5 32.5 62.5 {name=b2b dir=inout}
B 5 -72.5 -62.5 -67.5 -57.5 {name=b3 dir=inout}
B 5 67.5 -62.5 72.5 -57.5 {name=bpa dir=inout}
B 5 -77.5 57.5 -72.5 62.5 {name=bpb dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=dnw dir=inout}
T {a} -75 -7 0 0 0.2 0.2 {}
T {b} 75 -7 0 1 0.2 0.2 {}
T {vc} -47 -35 0 0 0.2 0.2 {}
T {vcn} -7 -35 0 0 0.2 0.2 {}
T {vdd} 33 -35 0 0 0.2 0.2 {}
T {vss} -7 23 0 0 0.2 0.2 {}
T {b1} -67 23 0 0 0.2 0.2 {}
T {b2a} -37 23 0 0 0.2 0.2 {}
T {b2b} 23 23 0 0 0.2 0.2 {}
T {dnw} 53 23 0 0 0.2 0.2 {}
T {b3} -77 -35 0 0 0.2 0.2 {}
T {bpa} 63 -35 0 0 0.2 0.2 {}
T {bpb} -80 23 0 0 0.2 0.2 {}
T {8 dB} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@symname} -80 65 0 0 0.2 0.2 {}
T {@name} 70 -85 0 0 0.2 0.2 {}
