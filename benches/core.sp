* Driver core neutralization ratio
.include circuit/bias.spice

* supply and bias generator
* The bias block sets vb_drv and vcas at the corner's supply and temperature,
* because x, and with it Cgd of M3 and the junctions on x, moves with vcas.
vsupply vdd 0 {vdd}
iiref 0 iref dc 50u
vpd pd 0 0
xbias iref pd vb_cg vb_cs gate_bias vcas vb_det vb_sink vdd 0 0 bias

* core with its drains held at the supply
* Hold each drain with a DC source so that it is an AC ground. A drain that
* swings with its own x turns the drain-to-gate wiring into false Cgd_eff.
xcore gate_p gate_n drain_p drain_n vcas 0 driver_core
vdrain_p drain_p 0 {vdd}
vdrain_n drain_n 0 {vdd}

* gate bias feeds
* Hold the common feed at AC ground, or each gate reaches the other through it
* and the solve below counts that path.
rbias_p gate_bias gate_p 4k
rbias_n gate_bias gate_n 4k
cbias gate_bias 0 100p

* balun output impedance, AC grounded
rsource_p gate_p block_p 60
cblock_p block_p 0 100p
rsource_n gate_n block_n 60
cblock_n block_n 0 100p

* test currents into the internal nodes
iinject_p 0 xcore.x_p dc 0 ac 1m
iinject_n 0 xcore.x_n dc 0 ac 0

.control
set num_threads=1

* inject into x_p
ac lin 1 2.44g 2.44g
let x_p_first = v(xcore.x_p)
let x_n_first = v(xcore.x_n)
let gate_p_first = v(gate_p)
let gate_n_first = v(gate_n)

* inject into x_n
alter iinject_p acmag=0
alter iinject_n acmag=1m
ac lin 1 2.44g 2.44g
let x_p_second = v(xcore.x_p)
let x_n_second = v(xcore.x_n)
let gate_p_second = v(gate_p)
let gate_n_second = v(gate_n)

* check that each injection reached a node of the core
* A name that matches no node inside the core makes a new node of its own, and
* an injection there moves nothing else. Print no ratio then, so the row is not
* measured.
let reach_p = abs(ac1.gate_p_first/ac1.x_p_first)
let reach_n = abs(gate_n_second/x_n_second)
if (reach_p < 1e-6) or (reach_n < 1e-6)
  echo "core: an injection moved no gate of the core, so no ratio"
else

  * solve each side for Cn_eff/Cgd_eff
  * A gate reaches its own x only through Cgd_eff and the far x only through
  * Cn_eff, and its other branches go to AC ground. Two injections then give the
  * ratio without knowing the admittance of the gate itself.
  let ratio_p = real((ac1.x_p_first*gate_p_second - x_p_second*ac1.gate_p_first)/(x_n_second*ac1.gate_p_first - ac1.x_n_first*gate_p_second))
  let ratio_n = real((ac1.x_n_first*gate_n_second - x_n_second*ac1.gate_n_first)/(x_p_second*ac1.gate_n_first - ac1.x_p_first*gate_n_second))

  * report the side farther from 0.75
  * Either Cn can be wrong on its own, so one figure must cover both sides.
  let cn_ratio = ratio_p
  if abs(ratio_n - 0.75) > abs(ratio_p - 0.75)
    let cn_ratio = ratio_n
  end
  print ratio_p ratio_n cn_ratio
end
.endc
.end
