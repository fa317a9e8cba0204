* cacao-drive whole circuit, small-signal gain at the carrier
.include models.spice
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice

* unit source from 50 ohm
vsig sig 0 dc 0 ac 1
rsig sig rf_in 50

* power-down held low through its pin resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k

rload rf_out 0 50
xdut rf_in rf_out vdd vss vss_in vss_out iref pd vdet vdet_ref cacao_drive

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let transfer_real = real(v(rf_out))
let transfer_imag = imag(v(rf_out))
print transfer_real transfer_imag
.endc
.end
