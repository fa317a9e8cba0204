* Passive driver core whose p-side internal node is not named x_p

.subckt driver_core gate_p gate_n drain_p drain_n vcas vss

* own and opposite internal nodes
cgd_p gate_p xp 20f
cn_p gate_p x_n 16f
cgd_n gate_n x_n 25f
cn_n gate_n xp 15f

* gate and internal node loads
cgs_p gate_p vss 150f
cgs_n gate_n vss 170f
cx_p xp vss 60f
cx_n x_n vss 70f

* cascode stand-ins
rcas_p xp drain_p 100
rcas_n x_n drain_n 100
rvcas vcas vss 10k
.ends driver_core
