* Neutralized cascode driver core

.subckt driver_core gate_p gate_n drain_p drain_n vcas vss

* common-source pair
xm1 x_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=36 as=144 pd=247.2 ps=388.8 $ 24 fingers of 10 um at 3.8 mA, a finger copied from the bias replica. Junctions as drawn (x strips shared with M3), perimeters with the gate edges as Magic extracts them
xm2 x_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=36 as=144 pd=247.2 ps=388.8 $ matches M1

* cascodes
xm3 drain_p cas_p x_p vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=96 as=36 pd=259.2 ps=247.2 $ fingers of M1, so one replica finger of each sets x. Junctions as drawn, perimeters as for M1
xm4 drain_n cas_n x_n vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=96 as=36 pd=259.2 ps=247.2 $ matches M3

* self-biased cascode gates
* Each gate is fed from vcas through a resistor and held by a MIM, so it follows
* a small part of its own drain's swing through Cgd of the cascode. vcas itself
* rides on vdd, which keeps Vds of M3 and M4 within the rated range at 3 dBm.
xrcasp vcas cas_p vss sky130_fd_pr__res_high_po w=0.5 l=2 $ 2.0 kohm, 2.9 ns with the hold at tt and 3.8 ns at ss_hot
xrcasn vcas cas_n vss sky130_fd_pr__res_high_po w=0.5 l=2 $ matches xrcasp
xccasp cas_p vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ 1.4 pF, the gate follows 0.04 to 0.05 of its drain. A 0.35 pF hold followed 0.14 and left OP1dB at 3.9 dBm at ss_cold
xccasn cas_n vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ matches xccasp

* cross-coupled neutralization, two units each on the diagonals of a quad
xcn1a gate_p x_n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22.6 fF unit, two give Cn1 at 0.81 of Cgd_eff at tt with the drawn wiring (core bench, extracted)
xcn1b gate_p x_n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ second unit of Cn1
xcn2a gate_n x_p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ matches Cn1
xcn2b gate_n x_p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ second unit of Cn2

.ends driver_core
