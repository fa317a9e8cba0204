* cacao-drive with and without its neutralizing capacitors
.include circuit/passives.spice
.include benches/opened.spice
.include benches/fixture.spice

* power-down held low through its pin resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k

* circuit on the package between ports 1 and 2
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
xpackage rf_in rf_out vdd vss vss_in vss_out iref pd vdet vdet_ref
+ gate_p gate_n core_gate_p core_gate_n cacao_drive_opened
vsense_p gate_p core_gate_p 0
vsense_n gate_n core_gate_n 0

* same circuit on an ideal ground between ports 3 and 4
* Its ground pins go straight to the bench ground and it has its own supply and
* reference, so nothing of the package reaches it.
vsupply_ideal vdd_ideal 0 {vdd}
iiref_ideal 0 iref_ideal dc 50u
rref_ideal iref_ideal 0 1meg
cref_ideal iref_ideal 0 0.5p
rpd_ideal pd_drive pd_ideal 1k
vport3 rf_in_ideal 0 dc 0 ac 1 portnum 3 z0 50
vport4 rf_out_ideal 0 dc 0 ac 0 portnum 4 z0 50
xideal rf_in_ideal rf_out_ideal vdd_ideal 0 0 0 iref_ideal pd_ideal vdet_ideal vdet_ref_ideal
+ ideal_gate_p ideal_gate_n ideal_core_gate_p ideal_core_gate_n cacao_drive_opened
vsense_ideal_p ideal_gate_p ideal_core_gate_p 0
vsense_ideal_n ideal_gate_n ideal_core_gate_n 0

.csparam Rbase=50

.control
set num_threads=1
echo "worth: schematic driver_core, both Cn set to 1 aF by instance name"

* measure with the capacitors
sp lin 1 2.44g 2.44g
let package_gain_with_cn_db = db(S_2_1)
let package_s12_with_cn_db = db(S_1_2)
let ideal_gain_with_cn_db = db(S_4_3)
let ideal_s12_with_cn_db = db(S_3_4)
print package_gain_with_cn_db package_s12_with_cn_db ideal_gain_with_cn_db ideal_s12_with_cn_db

* take the input admittance of each core in circuit
* The differential part of the gate currents is used, because the balun drives
* the two gates a little out of balance.
ac lin 1 2.44g 2.44g
let omega = 2*pi*frequency
let package_y = (i(vsense_p) - i(vsense_n))/(v(gate_p) - v(gate_n))
let ideal_y = (i(vsense_ideal_p) - i(vsense_ideal_n))/(v(ideal_gate_p) - v(ideal_gate_n))
let package_cin_with_cn_ff = 1e15*imag(package_y)/omega
let package_gin_with_cn_ms = 1e3*real(package_y)
let ideal_cin_with_cn_ff = 1e15*imag(ideal_y)/omega
let ideal_gin_with_cn_ms = 1e3*real(ideal_y)
print package_cin_with_cn_ff package_gin_with_cn_ms ideal_cin_with_cn_ff ideal_gin_with_cn_ms

* set every Cn unit of both circuits to 1 aF
* These names are the schematic's. An extracted driver_core renames its devices,
* so this bench runs with --schematic.
alter c.xpackage.xcore.xcn1a.c1 = 1e-18
alter c.xpackage.xcore.xcn1b.c1 = 1e-18
alter c.xpackage.xcore.xcn2a.c1 = 1e-18
alter c.xpackage.xcore.xcn2b.c1 = 1e-18
alter c.xideal.xcore.xcn1a.c1 = 1e-18
alter c.xideal.xcore.xcn1b.c1 = 1e-18
alter c.xideal.xcore.xcn2a.c1 = 1e-18
alter c.xideal.xcore.xcn2b.c1 = 1e-18

* measure without the capacitors
sp lin 1 2.44g 2.44g
let package_gain_without_cn_db = db(S_2_1)
let package_s12_without_cn_db = db(S_1_2)
let ideal_gain_without_cn_db = db(S_4_3)
let ideal_s12_without_cn_db = db(S_3_4)
print package_gain_without_cn_db package_s12_without_cn_db ideal_gain_without_cn_db ideal_s12_without_cn_db

ac lin 1 2.44g 2.44g
let omega = 2*pi*frequency
let package_y = (i(vsense_p) - i(vsense_n))/(v(gate_p) - v(gate_n))
let ideal_y = (i(vsense_ideal_p) - i(vsense_ideal_n))/(v(ideal_gate_p) - v(ideal_gate_n))
let package_cin_without_cn_ff = 1e15*imag(package_y)/omega
let package_gin_without_cn_ms = 1e3*real(package_y)
let ideal_cin_without_cn_ff = 1e15*imag(ideal_y)/omega
let ideal_gin_without_cn_ms = 1e3*real(ideal_y)
print package_cin_without_cn_ff package_gin_without_cn_ms ideal_cin_without_cn_ff ideal_gin_without_cn_ms
.endc
.end
