* cacao-drive package network at the die pads
.include models.spice
.include benches/fixture.spice

* pads held at their DC levels
vport_vdd vdd 0 dc {vdd} ac 0
vport_vss vss 0 dc 0 ac 0
vport_vss_in vss_in 0 dc 0 ac 0
vport_vss_out vss_out 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive one pad at a time
foreach port vdd vss vss_in vss_out
  alter vport_{$port} acmag=1
  ac lin 496 0.1g 10g
  wrdata package_port_{$port}.txt i(vport_vdd) i(vport_vss) i(vport_vss_in) i(vport_vss_out)
  alter vport_{$port} acmag=0
end
.endc
.end
