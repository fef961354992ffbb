* T(s) = gm R1 / (1 + s R1 C1) / (1 + s R2 C2) * 0.5 / (1 + s 30k 100f) with gm R1 = 1000
* crosses over at 7.27 MHz with 39.9 degrees of margin. The output is an ideal source,
* so the bench load does not enter T.
.subckt ldo_open vin vss vref vout fbtap fbin sel21 sel22 sel23 sel24
G1 n1 vss fbin vref 1m
R1 n1 vss 1meg
C1 n1 vss 8p
E2 m2 vss n1 vss 1
R2 m2 n2 1k
C2 n2 vss 20p
B3 vout vss V = 1.2 + v(n2)

* TAP
R3 vout fbtap 60k
R4 fbtap vss 60k
C3 fbin vss 100f
.ends
