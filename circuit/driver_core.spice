* Neutralized cascode driver core

.subckt driver_core gate_p gate_n drain_p drain_n vcas vss

* common-source pair
xm1 x_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ 24 fingers of 10 um give 55 mS at 5.5 mA
xm2 x_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ matches M1

* cascodes
xm3 drain_p vcas x_p vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ fingers of M1, so one replica finger of each sets x
xm4 drain_n vcas x_n vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ matches M3

* cross-coupled neutralization
xcn1 gate_p x_n sky130_fd_pr__cap_mim_m3_1 w=4.52 l=4.52 $ 43.6 fF, with the crossing wire 0.75 of Cgd_eff at tt
xcn2 gate_n x_p sky130_fd_pr__cap_mim_m3_1 w=4.52 l=4.52 $ matches Cn1

* wire estimates
cwire_gate_p gate_p vss 8f $ wire estimate, gate feed along the M1 row
cwire_gate_n gate_n vss 8f $ wire estimate, gate feed along the M2 row
cwire_own_p gate_p x_p 1f $ wire estimate, gate feed beside its own x, counts in Cgd_eff
cwire_own_n gate_n x_n 1f $ wire estimate, gate feed beside its own x, counts in Cgd_eff
cwire_cross_p gate_p x_n 2f $ wire estimate, crossing to Cn1, counts in Cn_eff
cwire_cross_n gate_n x_p 2f $ wire estimate, crossing to Cn2, counts in Cn_eff
cwire_x_p x_p vss 10f $ wire estimate, M1 to M3 strap
cwire_x_n x_n vss 10f $ wire estimate, M2 to M4 strap
cwire_drain_p drain_p vss 15f $ wire estimate, wide strap to the primary
cwire_drain_n drain_n vss 15f $ wire estimate, wide strap to the primary

.ends driver_core
