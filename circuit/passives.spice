* Lumped passives

* Coil with Q = 10 at 2.44 GHz
* The series part (wL/30) is also the DC resistance. The parallel part (15wL)
* makes Q fall away from 2.44 GHz on both sides.
.subckt coil a b l=10n
.param wl={6.283185307*2.44e9*l}
lcoil a mid {l}
rseries mid b {wl/30}
rparallel a b {15*wl}
.ends coil

* Centre-tapped transformer, k = 0.75
* Each winding has the losses of the coil. The primary halves couple to each
* other by 0.5, which leaves Lp/6 of common-mode inductance at each drain, and
* each half couples to the secondary by 0.75*sqrt(0.75), so that the whole
* primary couples by 0.75.
.subckt transformer drain_p drain_n tap out vss
.param lp=23.7n ls=3n khalf=0.5
.param wlp={6.283185307*2.44e9*lp}
.param wls={6.283185307*2.44e9*ls}
.param lhalf={lp/(2*(1+khalf))}
.param ksecondary={0.75*sqrt((1+khalf)/2)}

* primary, tapped at its centre
lprimary_p drain_p half_p {lhalf}
rprimary_p half_p tap {wlp/60}
rprimary_n tap half_n {wlp/60}
lprimary_n half_n drain_n {lhalf}
rprimary_loss drain_p drain_n {15*wlp}

* secondary
lsecondary out secondary_mid {ls}
rsecondary secondary_mid vss {wls/30}
rsecondary_loss out vss {15*wls}

* coupling
khalves lprimary_p lprimary_n {khalf}
kprimary_p lprimary_p lsecondary {ksecondary}
kprimary_n lprimary_n lsecondary {ksecondary}

* tuning
* Ls is 3 nH, below the 3.5 nH that the secondary MIM resonates, which raises
* the drain load from about 380 to 455 ohm at tt. Keep Lp at 23.7 nH. A larger
* primary puts the drains' common-mode resonance below the second harmonic and
* triples the core's compression at small drive.
xcprimary drain_p drain_n sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03 $ 35 fF, with the extracted drain capacitance tunes Lp = 23.7 nH at 2.44 GHz
xcsecondary out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF, with Ls = 3 nH sets 455 ohm across the drains for the least supply current
.ends transformer
