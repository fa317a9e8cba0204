* cacao-drive supply current in power-down under drive
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice

* +5 dBm available from 50 ohm at 2.44 GHz
.param vtone={sqrt(8*50*10^0.5*1e-3)}
vsig sig 0 dc 0 sin(0 {vtone} 2.44g)
rsig sig rf_in 50

* power-down held high through its pin resistance
vpd pd_drive 0 {vdd}
rpd pd_drive pd 1k

rload rf_out 0 50
xdut rf_in rf_out vdd vss vss_in vss_out iref pd vdet vdet_ref cacao_drive

.control
set num_threads=1
save i(vsupply) v(rf_out)
tran 5p 60n 0 5p

* average over the last 48 whole cycles
* Either sign counts, because rectified drive could also push current back
* into the supply.
let isupply = -i(vsupply)
meas tran pd_supply avg isupply from=40.327868852n to=60n
meas tran out_peak max v(rf_out) from=40.327868852n to=60n
let pd_drive_current_ua = abs(pd_supply)*1e6
print pd_drive_current_ua
.endc
.end
