* Passive driver core, Cn/Cgd of 0.80 at gate_p and 0.60 at gate_n

* The n side is farther from 0.75, so the bench must report 0.60.
.subckt driver_core gate_p gate_n drain_p drain_n vcas vss

* own and opposite internal nodes
cgd_p gate_p x_p 20f
cn_p gate_p x_n 16f
cgd_n gate_n x_n 25f
cn_n gate_n x_p 15f

* gate and internal node loads
cgs_p gate_p vss 150f
cgs_n gate_n vss 170f
cx_p x_p vss 60f
cx_n x_n vss 70f

* cascode stand-ins
* Each internal node reaches its drain through 100 ohm, so a drain swings
* with its own x unless the bench holds it.
rcas_p x_p drain_p 100
rcas_n x_n drain_n 100
rvcas vcas vss 10k

* drain-to-gate wiring, part of neither Cgd nor Cn
cdg_p drain_p gate_p 4f
cdg_n drain_n gate_n 3f
.ends driver_core
