* Bench supply and reference

* supply through its bond wire
vsupply supply 0 {vdd}
lsupply supply supply_wire 1n
rsupply supply_wire vdd 0.2

* reference current with the pin's parasitics
iiref 0 iref dc 50u
rref iref 0 1meg
cref iref 0 0.5p
