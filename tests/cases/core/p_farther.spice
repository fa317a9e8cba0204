* Passive driver core, Cn/Cgd of 0.90 at gate_p and 0.70 at gate_n

* The p side is farther from 0.75, so the bench must report 0.90.
.subckt driver_core gate_p gate_n drain_p drain_n vcas vss

* own and opposite internal nodes
cgd_p gate_p x_p 20f
cn_p gate_p x_n 18f
cgd_n gate_n x_n 20f
cn_n gate_n x_p 14f

* gate and internal node loads
cgs_p gate_p vss 160f
cgs_n gate_n vss 150f
cx_p x_p vss 70f
cx_n x_n vss 60f

* cascode stand-ins
* Each internal node reaches its drain through 100 ohm, so a drain swings
* with its own x unless the bench holds it.
rcas_p x_p drain_p 100
rcas_n x_n drain_n 100
rvcas vcas vss 10k

* drain-to-gate wiring, part of neither Cgd nor Cn
cdg_p drain_p gate_p 3f
cdg_n drain_n gate_n 4f
.ends driver_core
