* Extracted cells for section_wiring.test: inside atten_8t, 30 fF between
* a and b, 80 + 5 fF from a to pa and vss, and 82 + 3 fF from b to pb and
* vss, none of the others counted. The atten_8 beside it has nothing
* between a and b.
.subckt atten_8 a b vc vcn vdd vss b1 b2a b2b dnw
Cw0 a pa 1e-12
.ends atten_8
.subckt atten_8t a b vc vcn vdd vss b1 b2a b2b b3 bpa bpb dnw
Cw0 a__label0xn0 b__label1xn1 2e-14
Cw1 b__label1xn2 a__label0xn3 1e-14
Cw2 a__label0xn0 pa__a_n3617_n5000 6e-14
Cw3 pa a__label0xn4 2e-14
Cw4 a vss__label4xt2 5e-15
Cw5 pb__a_1669_n6563 b__label1xn1 8.2e-14
Cw6 vss b 3e-15
Cw7 a__label0xn0 pb 9e-15
Cw8 b pa 7e-15
Cw9 a__n4 gma__n5 4e-15
R0 a__label0xn0 b__label1xn1 0.5
.ends atten_8t
Cw9 a pa 1e-12
