* cacao-drive input block network
.include models.spice
.include circuit/passives.spice
.include operating.spice

* reference and power-down
iiref 0 iref dc 50u
rref iref 0 1meg
cref iref 0 0.5p
vpd pd_drive 0 0
rpd pd_drive pd 1k

* balun, its coils and bias
* The bias generator belongs to this block because its decoupling and the
* supply capacitor return to vss and vss_in, which the model joins to the
* package.
xbalun rf_in src tank_p tank_n gate_p gate_n vb_cg vb_cs vb_drv pd vdd vss_in balun
xcoil src vss_in coil l=16n
xtank_p vss_in tank_p coil l=2.0n
xtank_n vss_in tank_n coil l=2.0n
xbias iref pd vb_cg vb_cs vb_drv vcas vb_det vb_sink vdd vss vss_in bias

* ports held at their DC levels
vport_rf_in rf_in 0 dc 0 ac 0
vport_gate_p gate_p 0 dc {vb_drv_dc} ac 0
vport_gate_n gate_n 0 dc {vb_drv_dc} ac 0
vport_vcas vcas 0 dc {vcas_dc} ac 0
vport_vdd vdd 0 dc {vdd} ac 0
vport_vss vss 0 dc 0 ac 0
vport_vss_in vss_in 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive one port at a time
foreach port rf_in gate_p gate_n vcas vdd vss vss_in
  alter vport_{$port} acmag=1
  ac lin 496 0.1g 10g
  wrdata input_port_{$port}.txt i(vport_rf_in) i(vport_gate_p) i(vport_gate_n) i(vport_vcas) i(vport_vdd) i(vport_vss) i(vport_vss_in)
  alter vport_{$port} acmag=0
end
.endc
.end
