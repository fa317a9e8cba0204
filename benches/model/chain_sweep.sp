* cacao-drive input and output blocks in a chain, drive sweep
.include models.spice
.include circuit/passives.spice

* supply, reference and power-down
vsupply vdd 0 {vdd}
iiref 0 iref dc 50u
rref iref 0 1meg
cref iref 0 0.5p
vpd pd_drive 0 0
rpd pd_drive pd 1k

* tone from 50 ohm, amplitude set per level below
vsig sig 0 dc 0 sin(0 0.01 2.44g)
rsig sig rf_in 50

* balun, its coils and bias
xbalun rf_in src tank_p tank_n gate_p gate_n vb_cg vb_cs vb_drv pd vdd 0 balun
xcoil src 0 coil l=16n
xtank_p 0 tank_p coil l=2.0n
xtank_n 0 tank_n coil l=2.0n
xbias iref pd vb_cg vb_cs vb_drv vcas vb_det vb_sink vdd 0 0 bias

* driver core, transformer and detector into 50 ohm
* The core takes its drive from the balun itself, so it sees the balun's
* output impedance at the carrier and its harmonics.
xcore gate_p gate_n drain_p drain_n vcas 0 driver_core
xtransformer drain_p drain_n vdd rf_out 0 transformer
xdetector rf_out vdet vdet_ref vb_det vb_sink vdd 0 detector
rload rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sig) v(gate_p) v(gate_n) v(rf_out)

* step the available input power (dBm), 1 dB a step from well below the knee
let index = 0
foreach level -40 -30 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3
  let amplitude = sqrt(8*50*1e-3*10^($level/10))

  * run each level from a fresh operating point
  reset
  alter @vsig[sin] = [ 0 $&amplitude 2.44g ]
  tran 5p 33.5n 0 5p

  let gate = v(gate_p) - v(gate_n)
  wrdata chain_sweep_{$&index}.txt v(sig) gate v(rf_out)
  let index = index + 1
end
.endc
.end
