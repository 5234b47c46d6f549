* Extracted cells for section_wiring.test: 20 + 30 + 5 fF between pieces
* of a and b inside atten_8, none of the others counted
.subckt atten_drv d vc vcn vdd vss
Cw0 a b 1e-12
.ends atten_drv
.subckt atten_8 a b vc vcn vdd vss b1 b2a b2b dnw
Cw0 a__label0xn0 b__label1xn1 2e-14
Cw1 b__label1xn2 a__label0xn3 3e-14
Cw2 a b 5e-15
Cw3 a__label0xn0 b1__label6xn19 7e-15
Cw4 ab__n1 b__n2 9e-15
Cw5 a__n4 m__n5 4e-15
R0 a__label0xn0 b__label1xn1 0.5
.ends atten_8
Cw9 a b 1e-12
