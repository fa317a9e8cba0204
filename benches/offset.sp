* cacao-drive detector offset with no drive
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice

* power-down held low through its pin resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k

* no drive, both ports terminated
rsource rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out vdd vss vss_in vss_out iref pd vdet vdet_ref cacao_drive

.control
set num_threads=1
save v(vdet) v(vdet_ref)

* read the operating point
op
let op_offset_mv = 1000*(v(vdet) - v(vdet_ref))
print op_offset_mv

* hold it for 20 ns and average the last 5 ns
* A failed operating point falls back to a transient one without a word, so
* the reading comes from a run that starts there and must stay put.
tran 10p 20n 0 10p
meas tran vdet_v avg v(vdet) from=15n to=20n
meas tran vdet_ref_v avg v(vdet_ref) from=15n to=20n
let offset_mv = 1000*(vdet_v - vdet_ref_v)
let drift_mv = offset_mv - op1.op_offset_mv
print offset_mv drift_mv
.endc
.end
