* Neutralized cascode driver core

.subckt driver_core gate_p gate_n drain_p drain_n vcas vss

* common-source pair
xm1 x_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ 24 fingers of 10 um at 3.8 mA, a finger copied from the bias replica
xm2 x_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ matches M1

* cascodes
xm3 drain_p vcas x_p vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ fingers of M1, so one replica finger of each sets x
xm4 drain_n vcas x_n vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ matches M3

* cross-coupled neutralization, two units each on the diagonals of a quad
xcn1a gate_p x_n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22.6 fF unit, two give Cn1 at 0.75 of Cgd_eff at tt with the drawn wiring
xcn1b gate_p x_n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ second unit of Cn1
xcn2a gate_n x_p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ matches Cn1
xcn2b gate_n x_p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ second unit of Cn2

.ends driver_core
