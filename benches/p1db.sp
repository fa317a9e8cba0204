* cacao-drive compression, supply power and detector reading
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice

* tone from 50 ohm, amplitude set per level below
vsig sig 0 dc 0 sin(0 0.01 2.44g)
rsig sig rf_in 50

* power-down held low through its pin resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k

rload rf_out 0 50
xdut rf_in rf_out vdd vss vss_in vss_out iref pd det det_ref cacao_drive

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(vdd) i(vsupply) v(det) v(det_ref) v(xdut.drain_p) v(xdut.xcore.x_p) v(xdut.vcas)
let index = 0

* step the available input power
* Each level starts from a fresh operating point, because on the package's
* coupled ground wires a second tran in one session starts from a wrong one.
foreach level -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  reset
  alter @vsig[sin] = [ 0 $&amplitude 2.44g ]
  tran 2p 33.5n 0 2p

  let pin_dbm = 0*time + $level
  let isupply = -i(vsupply)
  let vsupply = v(vdd)
  let vds3 = v(xdut.drain_p) - v(xdut.xcore.x_p)
  let vgd3 = v(xdut.vcas) - v(xdut.drain_p)
  set name = p1db_{$&index}.txt
  let vdet = v(det)
  let vdet_ref = v(det_ref)
  wrdata $name v(rf_out) pin_dbm isupply vsupply vdet vdet_ref vds3 vgd3
  let index = index + 1
end
.endc
.end
