* cacao-drive supply current under overdrive and recovery after it
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice

* shape the tone envelope
* The open-circuit amplitude gives -20 dBm available from 50 ohm until
* 33.5 ns, +10 dBm from 34.5 to 74.5 ns and -20 dBm again from 75.5 ns, with
* 1 ns ramps between. The post finds these edges in the recorded envelope.
.param small={sqrt(8*50*1e-5)} large={sqrt(8*50*1e-2)}
venvelope envelope 0 pwl(0 {small} 33.5n {small} 34.5n {large} 74.5n {large} 75.5n {small})
bsig sig 0 v = v(envelope)*sin(2*pi*2.44e9*time)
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
save v(rf_out) v(envelope) i(vsupply) v(xdut.drain_p) v(xdut.xcore.x_p) v(xdut.xcore.cas_p)
tran 2p 275.5n 0 2p

* write the record
let envelope = v(envelope)
let isupply = -i(vsupply)
let vds3 = v(xdut.drain_p) - v(xdut.xcore.x_p)
let vgd3 = v(xdut.xcore.cas_p) - v(xdut.drain_p)
wrdata overdrive.txt v(rf_out) envelope isupply vds3 vgd3
.endc
.end
