* cacao-drive S-parameters and stability
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice

* power-down held low through its pin resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

xdut rf_in rf_out vdd vss vss_in vss_out iref pd vdet vdet_ref cacao_drive

.csparam Rbase=50

.control
set num_threads=1
op
let idd_ma = -i(vsupply)*1000
echo "idd_ma = $&idd_ma"
sp lin 496 0.1g 10g
wrs2p sp.s2p
.endc
.end
