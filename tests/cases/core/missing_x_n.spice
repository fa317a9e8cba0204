* Passive driver core whose n-side internal node is not named x_n

.subckt driver_core gate_p gate_n drain_p drain_n vcas vss

* own and opposite internal nodes
cgd_p gate_p x_p 20f
cn_p gate_p xn 16f
cgd_n gate_n xn 25f
cn_n gate_n x_p 15f

* gate and internal node loads
cgs_p gate_p vss 150f
cgs_n gate_n vss 170f
cx_p x_p vss 60f
cx_n xn vss 70f

* cascode stand-ins
rcas_p x_p drain_p 100
rcas_n xn drain_n 100
rvcas vcas vss 10k
.ends driver_core
