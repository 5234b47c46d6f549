v {xschem version=3.4.7 file_version=1.2
************************************************************
* atten_drv.sym
* Control driver, true and complement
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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 7 -100 -20 -80 -20 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vc dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vcn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {d} -75 -27 0 0 0.2 0.2 {}
T {vc} 75 -27 0 1 0.2 0.2 {}
T {vcn} 75 13 0 1 0.2 0.2 {}
T {vdd} -7 -55 0 0 0.2 0.2 {}
T {vss} -7 43 0 0 0.2 0.2 {}
T {DRV} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@symname} -80 85 0 0 0.2 0.2 {}
T {@name} 70 -105 0 0 0.2 0.2 {}
