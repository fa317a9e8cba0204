* Passive stand-in for the bias generator

* Each output is a divider from vdd, so the core bench finds its nodes.
.subckt bias iref pd vb_cg vb_cs vb_drv vcas vb_det vb_sink vdd vss vss_in
riref iref vss 10k
rpd pd vss 10k
rdrv_top vdd vb_drv 30k
rdrv_bottom vb_drv vss 10k
rcas_top vdd vcas 10k
rcas_bottom vcas vss 20k
rcg vb_cg vss 10k
rcs vb_cs vss 10k
rdet vb_det vss 10k
rsink vb_sink vss 10k
rin vss_in vss 1
.ends bias
