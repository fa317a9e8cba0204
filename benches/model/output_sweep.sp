* cacao-drive output block drive sweep
.include models.spice
.include circuit/passives.spice
.include operating.spice

* supply and bias lines
vsupply vdd 0 {vdd}
vcas_bias vcas 0 {vcas_dc}
vdet_bias vb_det 0 {vb_det_dc}
vsink_bias vb_sink 0 {vb_sink_dc}

* differential drive on the gate bias
* 100 ohm a side is near the balun's output resistance at 2.44 GHz.
vgate_bias gate_bias 0 {vb_drv_dc}
vdrive_p drive_p gate_bias dc 0 sin(0 0.01 2.44g)
vdrive_n drive_n gate_bias dc 0 sin(0 0.01 2.44g 0 0 180)
rdrive_p drive_p gate_p 100
rdrive_n drive_n gate_n 100

* driver core, transformer and detector into 50 ohm
xcore gate_p gate_n drain_p drain_n vcas 0 driver_core
xtransformer drain_p drain_n vdd rf_out 0 transformer
xdetector rf_out vdet vdet_ref vb_det vb_sink vdd 0 detector
rload rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate_p) v(gate_n) v(rf_out)

* step the differential source amplitude (dB re 1 V)
let index = 0
foreach level -46 -34 -24 -20 -16 -13 -10 -8 -6 -4 -2 0
  let amplitude = 10^($level/20)/2

  * run each level from a fresh operating point
  reset
  alter @vdrive_p[sin] = [ 0 $&amplitude 2.44g ]
  alter @vdrive_n[sin] = [ 0 $&amplitude 2.44g 0 0 180 ]
  tran 5p 33.5n 0 5p

  let gate = v(gate_p) - v(gate_n)
  wrdata output_sweep_{$&index}.txt gate v(rf_out)
  let index = index + 1
end
.endc
.end
