* Wiring with one capacitor line that lost a net
.subckt garbled a b vss
Cw0 a b 2e-15
Cw1 a 4e-15
.ends garbled
