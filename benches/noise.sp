* cacao-drive noise figure and output noise
.include circuit/passives.spice
.include circuit/cacao_drive.spice
.include benches/fixture.spice

* noiseless terminations
* The source, load and pd pin resistors are kept out of the noise, so the
* figure is the IP's own on its package, against a source at 290 K.
vsig sig 0 dc 0 ac 1
rsig sig rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

* power-down held low through its pin resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k noisy=0

xdut rf_in rf_out vdd vss vss_in vss_out iref pd vdet vdet_ref cacao_drive

.control
set num_threads=1
set filetype=ascii

* output and input-referred densities over the band
noise v(rf_out) vsig lin 101 2.0g 3.0g
setplot noise1
write noise_band.raw onoise_spectrum inoise_spectrum

* every device's share at the carrier
* Each noise analysis makes a density plot and a totals plot, so the density
* plots are noise1 and noise3.
noise v(rf_out) vsig lin 1 2.44g 2.44g 1
setplot noise3
write noise_parts.raw
.endc
.end
