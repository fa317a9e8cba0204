* cacao-drive tone gain in transient
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice

* -20 dBm available from 50 ohm at 2.44 GHz
.param vtone={sqrt(8*50*1e-5)}
vsig sig 0 dc 0 sin(0 {vtone} 2.44g)
rsig sig rf_in 50

* power-down held low through its pin resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k

rload rf_out 0 50
xdut rf_in rf_out vdd vss vss_in vss_out iref pd vdet vdet_ref cacao_drive

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) i(vsupply) @r.xdut.xcoil.rseries[i] v(xdut.xcore.x_p) v(xdut.xcore.cas_p)
tran 2p 43.5n 0 2p

* supply and common-gate currents over the settled cycles
* The common-gate bias returns to vss through the DC path of the input coil.
let isupply = -i(vsupply)
let icg = @r.xdut.xcoil.rseries[i]
meas tran supply_avg avg isupply from=35n to=43.5n
meas tran cg_avg avg icg from=35n to=43.5n
let supply_ma = supply_avg*1000
let cg_bias_ma = cg_avg*1000
print supply_ma cg_bias_ma

* cascode operating point, read on the self-biased gate
meas tran x_v avg v(xdut.xcore.x_p) from=35n to=43.5n
meas tran vcas_v avg v(xdut.xcore.cas_p) from=35n to=43.5n
wrdata tran.txt v(rf_out) isupply
.endc
.end
