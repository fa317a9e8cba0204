* cacao-drive with and without its neutralizing capacitors
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice

* power-down held low through its pin resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k

* whole circuit between 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
xdut rf_in rf_out vdd vss vss_in vss_out iref pd vdet vdet_ref cacao_drive
.csparam Rbase=50

* core alone, gates driven differentially
* Bias comes from stand-in sources at the tt values, as in the core bench.
vgate_bias gate_bias 0 0.843
vcascode vcas_core 0 1.208
rbias_p gate_bias core_gate_p 4k
rbias_n gate_bias core_gate_n 4k
vdrive_p drive_p gate_bias dc 0 ac 1
vdrive_n drive_n gate_bias dc 0 ac 1 180
cdrive_p drive_p core_gate_p 100p
cdrive_n drive_n core_gate_n 100p
xcore core_gate_p core_gate_n core_drain_p core_drain_n vcas_core 0 driver_core
xtransformer core_drain_p core_drain_n vdd core_out 0 transformer
rload core_out 0 50

.control
set num_threads=1

* measure with the capacitors
sp lin 1 2.44g 2.44g
let gain_with_cn_db = db(S_2_1)
let s12_with_cn_db = db(S_1_2)
print gain_with_cn_db s12_with_cn_db
ac lin 1 2.44g 2.44g
let cin_with_cn_ff = 1e15*imag(-i(vdrive_p)/v(core_gate_p))/(2*pi*2.44e9)
print cin_with_cn_ff

* measure with the capacitors near zero
* The alter lines name the devices of the schematic. An extracted driver_core
* renames them, so this bench must be changed when the core is drawn.
alter c.xdut.xcore.xcn1.c1 = 1e-18
alter c.xdut.xcore.xcn2.c1 = 1e-18
alter c.xcore.xcn1.c1 = 1e-18
alter c.xcore.xcn2.c1 = 1e-18
sp lin 1 2.44g 2.44g
let gain_without_cn_db = db(S_2_1)
let s12_without_cn_db = db(S_1_2)
print gain_without_cn_db s12_without_cn_db
ac lin 1 2.44g 2.44g
let cin_without_cn_ff = 1e15*imag(-i(vdrive_p)/v(core_gate_p))/(2*pi*2.44e9)
print cin_without_cn_ff
.endc
.end
