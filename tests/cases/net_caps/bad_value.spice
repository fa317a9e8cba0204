* Wiring with a value that is not a number
.subckt bad_value a b vss
Cw0 a b 2e-15
Cw1 a vss two
.ends bad_value
