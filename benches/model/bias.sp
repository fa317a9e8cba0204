* cacao-drive bias levels for the block benches
.include models.spice

* reference and power-down as on the package bench
vsupply vdd 0 {vdd}
iiref 0 iref dc 50u
rref iref 0 1meg
cref iref 0 0.5p
vpd pd_drive 0 0
rpd pd_drive pd 1k

xbias iref pd vb_cg vb_cs vb_drv vcas vb_det vb_sink vdd 0 0 bias

.control
set num_threads=1
op
print v(vb_drv) v(vcas) v(vb_det) v(vb_sink)
.endc
.end
