* Two-stage netlist with known wiring, written by hand for the net capacitance sums
.subckt tiny in_p in_n out_p out_n vss
X1 out_p in_p vss vss sky130_fd_pr__nfet_01v8 ad=8 pd=21.6 as=8
+ ps=21.6 w=10 l=0.15
X2 out_n in_n vss vss sky130_fd_pr__nfet_01v8 ad=8 pd=21.6 as=8 ps=21.6 w=10 l=0.15
Cw0 in_p out_p 2e-15
Cw1 in_n out_n 3e-15
Cw2 in_p vss 10e-15
Cw3 in_n vss 7.5f
Cw4 out_p vss 0.02p
Cw5 out_n
+ vss 25e-15
Cw6 out_p out_n 1.5e-15
Cw7 vss vss 1e-15
.ends tiny
