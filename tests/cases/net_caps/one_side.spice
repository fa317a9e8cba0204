* Wiring on x_p with no x_n at all
.subckt one_side x_p vss
Cw0 x_p vss 2e-15
.ends one_side
