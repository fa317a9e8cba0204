* cacao-drive whole circuit at the model's drive
.include models.spice
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice
.include drive.spice

* tone from 50 ohm at the drive that gives 3 dBm in the model
vsig sig 0 dc 0 sin(0 {sqrt(8*50*1e-3*10^(pin_dbm/10))} 2.44g)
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
save v(sig) v(rf_out)
tran 2p 43.5n 0 2p
wrdata whole.txt v(sig) v(rf_out)
.endc
.end
