* cacao-drive common-mode loop of the driver
.include circuit/passives.spice
.include benches/opened.spice
.include benches/fixture.spice

* power-down held low through its pin resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k

* no drive, both ports terminated
rsource rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out vdd vss vss_in vss_out iref pd vdet vdet_ref
+ gate_p gate_n core_gate_p core_gate_n cacao_drive_opened

* loop probes in both gate lines
* Each line gets a series source and a current source into its balun side, and
* the two lines are always driven alike, so only the common mode is excited.
vprobe_p gate_p core_gate_p dc 0 ac 1
vprobe_n gate_n core_gate_n dc 0 ac 1
iprobe_p 0 gate_p dc 0 ac 0
iprobe_n 0 gate_n dc 0 ac 0

* test currents into the drains
itest_p 0 xdut.drain_p dc 0 ac 0
itest_n 0 xdut.drain_n dc 0 ac 0

.control
set num_threads=1
save v(gate_p) v(gate_n) i(vprobe_p) i(vprobe_n) v(xdut.drain_p) v(xdut.drain_n)

* inject voltage in both lines
ac dec 100 10meg 30g
let returned = (v(gate_p) + v(gate_n))/2

* inject current in both lines
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
ac dec 100 10meg 30g
let through = (i(vprobe_p) + i(vprobe_n))/2

* combine the two injections
* This is Middlebrook's general result, T = (Tv*Ti - 1)/(Tv + Ti + 2), as used
* by Tian and others in "Striving for small-signal stability", written with the
* balun-side voltage of the first run and the probe current of the second. T is
* positive for negative feedback.
let loop = (ac1.returned - through)/(1 - ac1.returned + through)
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)

* read the loop gain at the low end
* A loop that is still near -1 at 10 MHz has its inversion below the sweep, so
* the margins below would miss it.
let loop_low_db = loop_db[0]
let loop_low_deg = loop_deg[0]
print loop_low_db loop_low_deg

* find the largest loop gain
let loop_max_db = vecmax(loop_db)
let points = length(loop_db)
let index = 0
let loop_max_ghz = 0
while index lt points
  if loop_db[index] eq loop_max_db
    let loop_max_ghz = real(frequency[index])/1e9
  end
  let index = index + 1
end
print loop_max_db loop_max_ghz

* find unity crossings and negative-real crossings
* Phase and gain are interpolated between the two sweep points around each
* crossing, because the phase turns by up to 100 degrees a decade near 1 GHz.
let crossovers = 0
let phase_margin_deg = 180
let inversions = 0
let gain_margin_db = 1000
let index = 1
while index lt points
  let before = index - 1
  if (loop_db[before] ge 0) ne (loop_db[index] ge 0)
    let crossovers = crossovers + 1
    let share = loop_db[before]/(loop_db[before] - loop_db[index])
    let turn = loop_deg[index] - loop_deg[before]
    if turn gt 180
      let turn = turn - 360
    end
    if turn lt -180
      let turn = turn + 360
    end
    let phase = loop_deg[before] + share*turn
    let margin = 180 - abs(phase)
    if abs(phase) gt 180
      let margin = abs(phase) - 180
    end
    if margin lt phase_margin_deg
      let phase_margin_deg = margin
    end
  end
  let imag_before = imag(loop[before])
  let imag_after = imag(loop[index])
  if (imag_before ge 0) ne (imag_after ge 0)
    let share = imag_before/(imag_before - imag_after)
    let real_part = real(loop[before]) + share*(real(loop[index]) - real(loop[before]))
    if real_part lt 0
      let inversions = inversions + 1
      let margin = -(loop_db[before] + share*(loop_db[index] - loop_db[before]))
      if margin lt gain_margin_db
        let gain_margin_db = margin
      end
    end
  end
  let index = index + 1
end
print crossovers inversions
if crossovers gt 0
  print phase_margin_deg
end
if inversions gt 0
  print gain_margin_db
end

* drive both drains alike with the probes shorted
alter iprobe_p acmag=0
alter iprobe_n acmag=0
alter itest_p acmag=1
alter itest_n acmag=1
ac dec 100 10meg 30g
let impedance = (v(xdut.drain_p) + v(xdut.drain_n))/4
let resistance = real(impedance)
let drain_r_min_ohm = vecmin(resistance)
let points = length(resistance)
let index = 0
let drain_r_min_ghz = 0
while index lt points
  if resistance[index] eq drain_r_min_ohm
    let drain_r_min_ghz = real(frequency[index])/1e9
  end
  let index = index + 1
end
print drain_r_min_ohm drain_r_min_ghz
.endc
.end
