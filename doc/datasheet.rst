cacao-drive datasheet
=====================

cacao-drive is a 2.44 GHz differential PA driver for a low-power radio transmitter on SKY130. It
takes a tone or a modulated carrier from a 50 ohm single-ended source and delivers it to a 50 ohm
single-ended load with 13.3 to 16.8 dB of power gain over the corners, and its output 1 dB
compression point lies at 4.7 dBm or more at every corner. It draws 12.0 mA at 1.8 V and 27 C with
a small input, and reaches 3 dBm of output with 8.3 % power-added efficiency and every device that
carries RF within the kit's rated range. It stays stable on a stiff supply at the die as well as
on the package's bond wire. These figures come from the sp, p1db and tran benches of the signoff
run that .ci/run made on a clean clone, with driver_core extracted.

A common-gate/common-source active balun turns the single-ended input into a differential drive,
and its tuned loads confine the gain to the band.
A differential cascode pair (driver_core) amplifies it, with two cross-coupled MIM capacitors
(Cn1, Cn2) that cancel the gate-drain capacitance of its common-source devices. A centre-tapped
transformer with a tuned secondary returns the signal to one end at rf_out. A replica bias
generator sets every current from one 50 uA reference and turns the IP off from pd, and a
source-follower envelope detector reports the output level on vdet against vdet_ref. The
transformer's centre tap is fed from vdd through a tap network (a 15 ohm feed with 2.2 pF to vss),
which damps the drains' common mode and terminates their second harmonic, and 100 pF of supply
decoupling keeps the IP stable on a stiff supply.

::

   rf_in ─┤├─┬── balun ═══ gate_p/gate_n ═══ driver_core ═══ drain_p/drain_n ═══ transformer ──┬── rf_out
    5 pF     │  (CG + CS)                   (M1..M4, Cn1, Cn2)             (centre tap from   │
      input coil   ▲                          ▲           ▲                 tap_network,      detector ── vdet, vdet_ref
      16 nH  │     │ vb_cg, vb_cs, vb_drv     │ vcas      │                 tuned secondary)   ▲ vb_det, vb_sink
          vss_in   └──────────────────────── bias ────────┴──────────────────── │ ─────────────┘
     (coil, balun)                      iref ┘  └ pd     vss (core, bias,    vss_out (secondary
                                                          detector, tap)      and its MIM)

The circuit uses the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The input coil,
the two tank coils of the balun and the output transformer are lumped models with a Q of 10 at
2.44 GHz and lie outside the drawn core. Only driver_core is drawn.

Ports
-----

========  =========  ===================================================================
Port      Direction  Description
========  =========  ===================================================================
rf_in     input      50 ohm single-ended input, AC-coupled
rf_out    output     50 ohm single-ended output, at vss_out for DC through the secondary
vdd       supply     1.62 to 1.98 V
vss       ground     driver core, bias and detector
vss_in    ground     input coil, balun and the balun's bias decoupling
vss_out   ground     transformer secondary and its tuning MIM
iref      input      50 uA reference current, sunk by a diode-connected nfet
pd        input      power down, active high, CMOS levels (see the enable sequence under
                     Power-down and start-up)
vdet      output     detector level, for a high-impedance reader
vdet_ref  output     detector reference level (the reading is vdet - vdet_ref)
========  =========  ===================================================================

To run the IP you feed 50 uA into iref and hold pd low. With pd high a series switch opens the
reference path, so the iref pin draws a few nA and your reference source is left at its
compliance. The supply current with pd high is then set by what your reference does at its
compliance (about 2 uA on the bench, all of it in the pin's 1 Mohm), with or without drive.

Package and operating conditions
--------------------------------

The supply runs from 1.62 to 1.98 V and the temperature from -40 to 85 C. The IP has no trim,
and every figure here is untrimmed. The corners of the sign-off are these:

.. include:: results.rst
   :start-after: .. begin corners
   :end-before: .. end corners

The IP has three ground pins, and you must bond them separately. With one ground for the whole
IP, the input coil, the balun, the core and the secondary return their RF current through the
same bond wire, which closes a loop around the whole gain. A first-circuit trial with a single
vss on 0.2 nH or 0.5 nH was not unconditionally stable at any corner (see "One ground for the
whole IP" in Design failures).
Every bench places the IP on this package model, with the 50 ohm ports, iref and pd referred to the
bench ground:

========================  ======================================================  ==============
Pin                       Model to the bench ground                               Parameter
========================  ======================================================  ==============
vdd                       1 nH, 0.2 ohm                                           package_lvdd
vss                       0.2 nH, 0.05 ohm (three down-bonds)
vss_in, vss_out           0.5 nH, 0.1 ohm each, on opposite sides of the die      package_lrf
coupling                  k = 0.3 from vss to vss_in and to vss_out               package_k
========================  ======================================================  ==============

An IP inside a radio is often fed from an on-chip regulator with its decoupling, or through
several supply bonds, so the supply at the die can be stiff. The project rows mu_stiff_supply,
mu_stiff_uncoupled, quiet_stiff_supply and quiet_cm_stiff_supply therefore run the sp and startup
benches with the supply wire at 1 pH, at k = 0.3 and at k = 0, at every corner. The supply
crossings under Crossings give the range of supply wire and coupling over which every row holds.
If your package differs from this model, you should rerun the sp bench on it with ``--at
package_lvdd=...``, ``--at package_k=...`` and ``--at package_lrf=...`` before you rely on the
stability figures.

Results at every corner
-----------------------

In the whole-circuit runs driver_core is simulated from its extracted layout (capacitance only)
and the balun, bias and detector from their schematics. The model runs take their parameters from
block benches with the same netlists. ngspice simulates no device noise in a transient run, so the
noise figure comes from a separate small-signal run (see Noise).

.. include:: results.rst
   :start-after: .. begin source
   :end-before: .. end source

.. include:: results.rst
   :start-after: .. begin results
   :end-before: .. end results

The project holds the IP to these rows of its own at every corner:

.. include:: results.rst
   :start-after: .. begin project
   :end-before: .. end project

Every row is met at every corner where it applies, the two stretch rows included. A blank cell
is a corner where the row does not apply. The quiet rows read -230 dBm and -243 dBV when the
record after power-up holds no resolved signal at all, because the measurement then reports its
1 pV floor.

Operating point
---------------

The tran bench runs the whole circuit from its operating point with pd low and a -20 dBm tone at
the input. Its figures are averages over the last 8.5 ns of the 43.5 ns record.

.. include:: results.rst
   :start-after: .. begin operating
   :end-before: .. end operating

vcas comes from a divider at 0.88 of vdd, and each cascode gate is fed from it through 2 kohm
and held by 1.4 pF. x therefore rides up with the supply and sits highest at ff_cold, where the
drains swing highest, which keeps M3 and M4 within the kit's rated range (see Overdrive and device
stress). The project rows x_idle_p and x_idle_n hold x at idle between 0.45 and 0.95 V, and the
row m1_saturation holds M1 and M2 in saturation at the trough of x up to 3 dBm of output. A 20 pF
MIM across the divider's top leg compensates it for the cascode gate holds, so vcas follows a
supply step within a few ns.

The driver's bias comes from a replica, one finger of M1 under one finger of M3, fed 160 uA at tt.
A one-stage transconductor drives vb_drv and holds the replica's drain at 0.68 of vdd, above x at
every corner and down to 1/16 of the full current, so the replica's cascode finger stays saturated
and the pair copies its current. The pair bench reads each side's drain current and the replica's
current after power-up with no drive, and the project row pair_tracking holds their ratio (per
side, over 24 replica fingers) within 5 % at every corner. The loop's phase margin is 75 to 79
degrees at full current and 60 to 62 degrees at 1/16 of it, and a step of the replica current
between 1/16 and 1/8 of full settles within 0.1 dB of the pair's gain in 18 to 58 ns (trial decks
outside the benches, extracted core, run before the tap network and the balun's filter were added, see "Reference, replica and cascode level rework" in Design failures).

Small-signal response
---------------------

The sp bench drives the whole circuit between two 50 ohm ports from 0.1 to 10 GHz. Gain, S12 and
S11 are in the results table.

.. include:: results.rst
   :start-after: .. begin smallsignal
   :end-before: .. end smallsignal

.. image:: sparameters.png

The dashed line is the S21 of the model's linear part at tt, composed from the block networks
and the package (see the model below). Each balun output is a tank: its 130 ohm load in parallel
with a 2.3 pF MIM and a 2 nH lumped coil behind a 10 pF DC block, tuned near 2.44 GHz with a loaded
Q near 4. The tanks return to vss_in, the balun's own ground. The loads hang from vdd through the
pd header and a 75 ohm filter with 100 pF to vss_in, so a supply step reaches the balun's outputs
slowly. With the transformer the tanks hold the gain above 0 dB only from 1.60 to 1.71 GHz up to
3.68 to 5.35 GHz over the corners, so the gain is below 0 dB under 1 GHz and above 6 GHz. The
tanks detune with the MIM corner, so the gain at 2.44 GHz lies below the peak at the ss corners
and at ff_cold.

Neutralization
--------------

For a differential drive the feedback current that the two capacitors draw from gate_p is
jw[(Cgd + Cn) - Ax(Cgd - Cn)]v, with Ax the gain from the gate to the internal node. Cn = Cgd
cancels the reverse path through the core, and Cn > Cgd gives a negative input capacitance that
leads towards instability. Cgd_eff is the overlap capacitance of M1 plus the drawn wiring from
each gate to its own internal node, and Cn_eff is Cn1 plus the wiring from the gate to the
opposite node.

Cn1 and Cn2 are two 3.2 um square MIM units each (about 45 fF per side at nominal capacitance),
which gives Cn_eff/Cgd_eff = 0.81 at tt with the wiring of the stacked row. The kit computes a
MIM as Ca(w + dw)(l + dw), so a small unit grows by about 18 % with high capacitors while Cgd
falls about 3.5 % at ss. The greatest ratio is therefore at the ss corners (0.984 at ss_hot, 1.6 %
inside the window) and the least at ff_cold (0.661). The core bench measures it from two AC runs
of the extracted driver_core alone, injecting a current into x_p and then into x_n, with 60 ohm
at each gate and each drain held at the corner's supply by a DC source, so that the drains are AC
grounds. The results table gives the side farther from 0.75 against its window of 0.5 to 1.0.
Mismatch moves the ratio by well under 1 %, because Cgd has no mismatch term in the kit. The
wiring from each drain to its own gate (see the extraction table under Layout) is a path of its
own from the output straight back to the input, and belongs to neither Cgd_eff nor Cn_eff.

``make worth`` runs the worth bench at each corner on the schematic core (``--schematic``),
because it sets the Cn units to 1 aF by their schematic names. The schematic carries the drawn
junction areas of the core but not its wiring. The bench holds one copy of the circuit on the
package and one on an ideal ground, the latter labelled so, and takes the input admittance of each
core in circuit from the differential gate currents.

=========================================  =============  =============  =============  ===============
Figure (make worth, schematic core)        tt             ss_cold        ss_hot         ff_cold        
=========================================  =============  =============  =============  ===============
Gain with / without Cn, package (dB)       14.48 / 14.33  15.72 / 15.52  13.50 / 13.34  16.19 / 16.05
Gain with / without Cn, ideal ground (dB)  14.21 / 14.07  15.32 / 15.14  13.13 / 12.98  16.07 / 15.92
S12 with / without Cn, package (dB)        -56.4 / -57.9  -54.7 / -55.6  -55.5 / -56.4  -57.2 / -58.2
S12 with / without Cn, ideal ground (dB)   -85.0 / -72.8  -98.9 / -75.8  -99.4 / -76.2  -80.6 / -72.5
Input C per gate with / without Cn (fF)    364 / 393      359 / 385      348 / 369      390 / 434
Input G per gate, ideal ground (mS)        0.028 / 0.107  0.008 / 0.139  0.010 / 0.169  -0.043 / -0.128
Input G per gate, package (mS)             0.017 / 0.063  0.005 / 0.116  0.009 / 0.152  -0.080 / -0.226
=========================================  =============  =============  =============  ===============

The cascode gates are no longer AC grounds. Each is held by 1.4 pF behind 2 kohm and follows a
few percent of its own drain, so part of the drain swing reaches x through the cascode and the
core's own reverse path is larger than with a fixed gate. On the ideal ground S12 without Cn is
-72 to -76 dB, and Cn improves it by 8 dB at ff_cold, 12 dB at tt and 23 dB at the ss corners.
On the package the grounds set S12 near -55 to -57 dB, and Cn changes it by at most 1.5 dB,
slightly for the worse, because the ground path dominates and adds with another phase. The S12 row
would be met without Cn too. Cn adds 0.14 to 0.20 dB of gain and takes 21 to 44 fF off the input
capacitance of each gate. These figures come from ``make worth`` on this revision.

At ff_cold each gate shows a negative input conductance with or without Cn, -0.080 mS on the
package (about -12 kohm) and -0.23 mS without Cn (about -4 kohm). Cn reduces it by a factor of
about 3 but does not remove it. The balun drives each gate from its tank of about 130 ohm, which
swamps a negative resistance of some kohm, so the loop through both capacitors stays far below
unity in this topology. At the other corners Cn cuts the positive input conductance of each gate
by a factor of 4 to 17 on the ideal ground.

Stability
---------

The least mu over the whole sweep lies at its ends, where S12 is negligible and mu is close to
1/abs(S22) of the nearly lossless transformer. That figure says little about the active circuit,
so the sp post also gives K and mu over the frequencies where the gain is above 0 dB.

.. include:: results.rst
   :start-after: .. begin stability
   :end-before: .. end stability

In band, mu is least at the low band edge (1.6 to 1.7 GHz) at tt, ss_cold and ff_cold and near
3.4 GHz at ss_hot, and K is least between 3.2 and 3.7 GHz (sp bench of the signoff run). The
stability_mc row runs 100 fixed-seed mismatch samples at ss_cold, and the mu_coupled row runs the
sp bench with k = 0.5 between vss and each RF ground wire, the package crossing that sets the
loop gain through the grounds.

With a stiff supply at the die the RF current of the transformer's tap leaves through the supply
and returns through the coupled ground wires, and the drains' common mode sees only the
transformer's common-mode inductance, which the tail-less pair does not reject. Without the tap
network the IP oscillated in common mode at 4.98 GHz at ff_cold with the supply wire at 1 pH and
k = 0, and mu fell to 0.92 at k = 0.3 (see "Stability with a stiff supply" in Design failures).
The tap network feeds the tap from vdd through 13.2 ohm (at tt) with 2.2 pF from the tap to vss,
which damps the drains' common mode, and 100 pF of MIM across the supply pins moves the loop of
the bias block's 20 pF and the vss wire from 2.5 GHz to about 1 GHz, below the band. The project
rows mu_stiff_supply and mu_stiff_uncoupled (sp bench, supply wire at 1 pH, k = 0.3 and k = 0)
and quiet_stiff_supply and quiet_cm_stiff_supply (startup bench, 1 pH and k = 0) hold it at every
corner. The supply crossings under Crossings give the whole range.

The pair has no tail and the transformer passes no common mode to rf_out, so a common-mode
oscillation would show in neither mu nor the output. ``make cmloop`` measures the common-mode
loop of the driver in the whole circuit on the package at every corner, once broken in the gate
lines and once in the drain lines, each with identical probes in both lines driven in common mode
(Middlebrook's general result from two injections), and the drains' common-mode conductance from
0.1 to 30 GHz (its curve is written to drain_conductance.txt in each run folder). The bench leaves
vdet and vdet_ref open, and the conductance counts the two drains together.

========================================  =====  =======  ======  =======
Figure (make cmloop, extracted core)      tt     ss_cold  ss_hot  ff_cold
========================================  =====  =======  ======  =======
Gate loop, largest (dB)                   -19.3  -18.8    -19.9   -17.0
at (GHz)                                  0.42   0.39     0.39    0.44
Gate loop, gain margin (dB)               19.7   19.1     20.3    17.4
Drain loop, largest (dB)                  -3.6   -2.0     -2.9    -2.9
at (GHz)                                  6.39   6.39     6.25    6.85
Drain loop, gain margin (dB)              7.5    6.2      7.2     6.5
Unity-gain crossings, gate / drain        0 / 0  0 / 0    0 / 0   0 / 0
Least drain common-mode conductance (mS)  1.71   -0.46    -0.23   3.28
at (GHz)                                  11.4   11.6     11.1    11.4
========================================  =====  =======  ======  =======

Neither loop crosses unity at any frequency or corner, so neither has a phase margin to give. The
gate loop stays 17 dB or more below unity and peaks near 0.4 GHz. The drain loop peaks near 6.4 GHz
and leaves 6.2 dB of gain margin at ss_cold. With the detector outputs open, the drains'
common-mode conductance is positive through the band at every corner and dips slightly below zero
only near 11 GHz at the ss corners (-0.46 mS at ss_cold), where the balun has no gain. A reader's
capacitance from vdet and vdet_ref to the board ground makes the conductance negative near 10 GHz
at every corner. You must not load the drains in common mode with a low-loss resonance near 10 to
11 GHz at any corner. Note that the drain loop by itself could not show the oscillation of the
design without the tap network on a stiff supply, whose drain loop stayed below unity while the
startup bench found the drains oscillating, so the conductance is the figure to watch (see
"Stability with a stiff supply" in Design failures).

Noise
-----

``make noise`` runs the noise bench at every corner: an ngspice .noise run of the whole circuit on
the package, with driver_core extracted and the other blocks from their schematics. The source,
load and pd pin resistors are noiseless, so the noise figure is the IP's own against a 50 ohm
source at 290 K. The output density is the noise power per hertz delivered into the 50 ohm load.

================================================  =======  =======  =======  =======
Figure (make noise, extracted core)               tt       ss_cold  ss_hot   ff_cold
================================================  =======  =======  =======  =======
Noise figure at 2.44 GHz (dB)                     7.65     6.61     8.98     6.38
Output density at 2.44 GHz (dBm/Hz)               -152.5   -152.9   -152.3   -152.0
Output density, greatest 2.0 to 3.0 GHz (dBm/Hz)  -152.5   -152.3   -151.7   -151.4
Output density, least 2.0 to 3.0 GHz (dBm/Hz)     -156.5   -157.8   -156.7   -156.8
Poly resistors that make noise                    19 / 19  19 / 19  19 / 19  19 / 19
Share of the output noise from poly (%)           21.3     20.2     19.0     22.2
================================================  =======  =======  =======  =======

The run is small signal, so these figures say nothing of the noise under drive, where the core
compresses and the devices' noise is mixed by the carrier. Every poly resistor of the IP makes
noise in the run (poly_resistors_noisy of poly_resistors), the two cascode gate feeds of the
extracted core, the tap network's feed and the balun's load filter among them. These figures come
from ``make noise`` on this revision (run folders build/charac/noise).

Compression
-----------

The p1db bench drives the whole circuit with a 2.44 GHz tone, each level a 33.5 ns transient from
a fresh operating point, and measures the last 8 cycles. The small-signal reference is taken at
-40 dBm, the grid steps by 1 dB from -20 dBm until both -9 dBm of input and 3 dBm of output are
passed, and a level 0.5 dB below the first compressed one is added, so the 1 dB point always
lies within a 0.5 dB step. The results table judges op1db at the ss corners and the supply power
at tt, and this table gives every corner.

.. include:: results.rst
   :start-after: .. begin largesignal
   :end-before: .. end largesignal

.. image:: compression.png

The points are the p1db levels of the transistors, and the lines are the model's curve at the same
corner, drawn up to the largest drive that both of its block sweeps cover. The model's 1 dB points
are compared with the transistors' in the model section.

Overdrive and device stress
---------------------------

The kit's nfet_01v8 and pfet_01v8 models hold up to 1.95 V across any two terminals. The IP holds
every device that carries RF (the core, the balun and the detector) within 1.95 V, or within the
corner's supply where that is higher (1.98 V at ff_cold), from idle up to 3 dBm of output at every
corner. The drains idle at vdd through the centre tap and swing above it, so near 3 dBm the
cascodes M3 and M4 carry the most. Each cascode gate is fed from vcas through 2 kohm and held by
1.4 pF, and vcas sits at 0.88 of vdd, so x is highest at the high supply, where the drains swing
highest.

The p1db bench takes the peak of every terminal pair (Vds, Vgs and Vgd) over the settled cycles of
each drive level, on both sides, and names the device in its log. The stress up to 3 dBm is the
largest from idle up to 3 dBm of output, which the project rows stress and stress_ff hold. The
absolute maximum input is the available input power at which the first device reaches the bound,
interpolated between drive levels.

.. include:: results.rst
   :start-after: .. begin stress
   :end-before: .. end stress

From idle up to 3 dBm of output the largest stress is Vds of M3 or M4 at tt, ss_cold and ss_hot,
with at least 0.37 V to spare (ss_cold), and Vds of the detector's reference follower xmr at
ff_cold, which holds the supply less vdet_ref. The tap network's feed drops about 0.1 V of the
pair's current and its MIM terminates the drains' second harmonic so that it lowers their peaks,
which, with the balun's load filter, took the stress at ss_cold from 1.883 V to 1.576 V (see "Stability with a stiff supply" in
Design failures). At the 1 dB point every device stays within 1.69 V. No level of the p1db sweep,
which ends at -9 dBm of input at ss_cold and ff_cold and at -7 dBm at tt and ss_hot, brings a
device to its bound, so the absolute maximum input lies above the top of the sweep at every
corner:

==========  ===================================  ==================================
Corner      Absolute maximum input (p1db bench)  Output at the top level of the sweep
==========  ===================================  ==================================
tt          above -7 dBm (1.707 V there)         6.4 dBm
ss_cold     above -9 dBm (1.687 V there)         5.5 dBm
ss_hot      above -7 dBm (1.554 V there)         5.1 dBm
ff_cold     above -9 dBm (1.760 V there)         6.3 dBm
==========  ===================================  ==================================

The drive for 3 dBm output (-11.5, -12.2, -9.9 and -13.5 dBm in the model table below) and the
1 dB point both lie within the sweep. You can therefore drive the IP to its 1 dB point at every
corner without leaving the rated range into 50 ohm with pd low and the IP powered up.

The pd header of the balun and the header of the vcas divider are switches with their gates at a
rail, like the pd inverter. They see the supply as static CMOS does and are not part of the
figure. The drain-to-body junctions are not part of the bound either.

Mismatched load
~~~~~~~~~~~~~~~

``make vswr`` runs the vswr bench at every corner, each at eight phases of a 2:1 load
(``signoff sim signoff/cacao_drive.toml vswr --corner tt,ss_cold,ss_hot,ff_cold --samples 0
--at load_phase=0,45,...,315``, run folder build/charac/vswr, extracted core). The bench first
finds the drive that gives 3 dBm into 50 ohm, then replaces the load with a series R, L and 1 pF
that has a reflection of 1/3 at the given phase at 2.44 GHz, and reads the last 195 cycles of a
123 ns record. The stress is the largest voltage across two terminals of any device that carries
RF, and the spurious line is the largest line at rf_out off DC and off every harmonic of the
carrier. Its ``backoff_db`` parameter lowers the drive below the 3 dBm one, for a load worse than
2:1.

=====  ==========  ======================  ===========================  ==========================  ===========================
Phase  Load (ohm)  tt out / stress / spur  ss_cold out / stress / spur  ss_hot out / stress / spur  ff_cold out / stress / spur
=====  ==========  ======================  ===========================  ==========================  ===========================
0      100.0       2.78 / 1.747 / -105     2.31 / 1.756 / -95           2.28 / 1.670 / -93          3.26 / 1.775 / -102
45     69.5+36.8j  3.50 / 1.823 / -99      3.41 / 1.842 / -93           3.22 / 1.783 / -90          3.50 / 1.851 / -91
90     40.0+30.0j  3.53 / 1.877 / -88      3.76 / 1.931 / -93           3.57 / 1.932 / -93          3.17 / 1.858 / -91
135    28.1+14.9j  3.06 / 1.702 / -85      3.52 / 1.801 / -88           3.41 / 1.794 / -88          2.52 / 1.697 / -88
180    25.0        2.02 / 1.448 / -94      2.48 / 1.472 / -96           2.53 / 1.427 / -91          1.69 / 1.665 / -97
225    28.1-14.9j  1.27 / 1.446 / -101     1.42 / 1.330 / -94           1.46 / 1.254 / -92          1.33 / 1.663 / -104
270    40.0-30.0j  1.17 / 1.443 / -98      1.01 / 1.421 / -94           1.04 / 1.345 / -91          1.56 / 1.660 / -101
315    69.5-36.8j  1.74 / 1.552 / -101     1.34 / 1.577 / -94           1.35 / 1.499 / -91          2.33 / 1.662 / -102
=====  ==========  ======================  ===========================  ==========================  ===========================

The output is the power delivered into the mismatched load (dBm), the stress is in volts, and the
spurious line is in dBc against the carrier at rf_out. The drives found for 3 dBm into 50 ohm are
-11.47, -12.17, -9.86 and -13.44 dBm (tt, ss_cold, ss_hot, ff_cold).

Every device stays within the rated range into the 2:1 load at every phase and corner at the drive
for 3 dBm, so no back-off is needed for a 2:1 load. The largest stress is Vds of a cascode at
90 degrees (40+30j ohm): 1.877 V at tt, 1.931 V at ss_cold, 1.932 V at ss_hot against 1.95 V, and
1.858 V at ff_cold against 1.98 V, so the margin at the ss corners is under 20 mV. Before the tap
network the ss corners reached 2.055 V at four phases. A load beyond 2:1 on its high side raises
the drain swing for the same drive, so in that case you must back the drive off from the 3 dBm
point (the bench's ``backoff_db`` parameter gives the figure for your load). No spurious line comes
within 85 dBc of the carrier at any phase or corner, so the driver shows no sign of oscillation
into the mismatch.

Supply step
~~~~~~~~~~~

``make supplystep`` runs the supplystep bench at every corner (``signoff sim
signoff/cacao_drive.toml supplystep --corner tt,ss_cold,ss_hot,ff_cold --samples 0``, run folder
build/charac/supplystep, extracted core). The bench finds the drive for 3 dBm into 50 ohm at
1.62 V, then steps the die's supply from 1.62 to 1.98 V in 10 ns at 40 ns and back at 200 ns,
with the fixture's 1 nH supply wire still in place, and reads the stress of every device that
carries RF through the whole record against the bound at the supply of each instant. The settling
times are those of the cycle averages of x and vcas, within 10 mV of their final levels.

============================================  =======  =======  =======  =======
Figure (make supplystep, extracted core)      tt       ss_cold  ss_hot   ff_cold
============================================  =======  =======  =======  =======
Drive for 3 dBm at 1.62 V (dBm)               -10.84   -12.18   -9.87    -11.72
Largest stress before the step (V)            1.480    1.576    1.489    1.464
Largest stress from the rise to the fall (V)  1.841    1.901    1.805    1.985
Largest stress after the fall (V)             1.613    1.728    1.631    1.664
Largest excess over the bound (V)             -0.154   -0.093   -0.189   -0.014
x settles after the rise / fall (ns)          41 / 33  39 / 62  42 / 34  28 / 36
vcas settles after the rise / fall (ns)       26 / 2   10 / 5   13 / 5   9 / 2
============================================  =======  =======  =======  =======

The stress bound holds through the step at every corner. The largest stress is Vds of M4 in the
20 ns after the rising edge, when the drains have followed the supply and x still lags. At
ff_cold it reaches 1.985 V, 14 mV below the die's supply of that instant, which rings above
1.98 V on the 1 nH supply wire, so the margin there is small. Before the balun's load supply was
filtered the same bench read 2.318 V at ss_cold (see "Stress through a supply step" in Design
failures). vcas follows the supply within 26 ns after the rise at tt and within 13 ns at the
other corners, and x, which also waits for the balun's filtered load supply and the pair's
current, within 28 to 42 ns.

Overdrive
~~~~~~~~~

``make overdrive`` runs the overdrive bench at each corner on the package: -20 dBm, then +10 dBm
for 40 ns with 1 ns ramps, then -20 dBm again for 200 ns. Recovery runs from the end of the falling
ramp until the output tone stays within 0.1 dB of its level before the overdrive. The bench
records the cascode M3 alone, peak over the whole pulse with its ramps.

=======================================  ====  =======  ======  =======
Figure (make overdrive, extracted core)  tt    ss_cold  ss_hot  ff_cold
=======================================  ====  =======  ======  =======
Supply current at -20 dBm (mA)           12.0  11.2     11.7    12.5
Supply current at +10 dBm (mA)           24.3  18.7     18.8    29.3
Output at +10 dBm input (dBm)            9.4   7.2      7.3     10.6
Vds of M3, peak at +10 dBm input (V)     2.76  2.21     2.01    3.57
Vgd of M3, peak at +10 dBm input (V)     2.08  1.53     1.41    2.98
Recovery after the drive falls (ns)      73    64       67      84
=======================================  ====  =======  ======  =======

The class-A pair draws 1.6 to 2.3 times its idle current when it is driven into saturation, and
its output tone returns within 0.1 dB of its earlier level 64 to 84 ns after the drive falls. The
balun's load filter now limits the balun's current under overdrive, which lowers the drive to the
core and its stress, but its 7.5 ns time constant, the replica loop and the gate feeds make the
recovery slower than before the filter (23 to 42 ns). The self-biased cascode does not protect the
core at this drive. Vds of M3 reaches 2.0 to 3.6 V and Vgd 1.4 to 3.0 V, beyond the kit's rated
range at every corner, so every figure of this table is an extrapolation of the device model and
says nothing of the device's life. You must keep the input below the absolute maximum above in use,
and +10 dBm is not a rating. These figures come from ``make overdrive`` on this revision.

Complex-envelope model
----------------------

The cacao package holds a complex-envelope model of the whole driver in Python, for records that
are too long for transistors, such as the full compression curve and modulated spectra. The model
bench of the sign-off builds it at each corner and compares it with the transistors. While you
work, ``signoff sim signoff/cacao_drive.toml model --corner CORNER --samples 0`` runs it at one
corner in several minutes.

The model is a linear network at every frequency from 0.1 to 10 GHz, with two memoryless
compressions applied at the carrier. Its linear part is composed with scikit-rf from three
networks:

* the input block (balun with its input and tank coils, and the bias generator), with ports at
  rf_in, gate_p, gate_n, vcas, vdd, vss and vss_in;
* the output block (driver_core, transformer and detector), with ports at gate_p, gate_n, vcas,
  vdd, vss, vss_out and rf_out;
* the package of the bench fixture, with ports at vdd, vss, vss_in and vss_out.

Each block network is an admittance matrix from an .ac run in which every port is an ideal source
held at its DC level and one port at a time is driven. The bias levels come from an operating point
of the bias generator. Every port refers to the bench ground, and ports of the same name are
joined, so the composition carries the loop through the ground and supply wires that neither
block bench sees alone. The package_loop_db figure is the model's small-signal gain on the package
minus its gain with every pad shorted to the bench ground.

The compressions come from one transient drive sweep of the blocks in a chain, wired by the bench
as the top level wires them and placed on the package fixture, one level a run from a fresh
operating point. The balun is driven from 50 ohm at -40 to +3 dBm of available power, in 1 dB
steps from -26 dBm, and the core takes its drive from the balun itself, so it sees the balun's own
output impedance at the carrier and its harmonics, and the supply and ground wires that add to
its compression. The balun's compression is read against the source amplitude and the core's
against the gate amplitude that the balun delivered. Each is normalized to the chain's own lowest
level and held as a table, interpolated with shape-preserving cubics in the logarithm of the
amplitude, so the tables carry only compression and the linear package is still composed once,
through the block networks. The model refuses any drive beyond the top level of the sweep, so its
curve ends near +3 dBm of input. Rapp AM-AM and Saleh AM-PM terms are still fitted to the same
sweep and reported beside the tables. The chain is wired by the bench rather than taken from the
top level, so that a wiring slip of the top level shows as a model error.

The model is compared with whole-circuit transients on the package at three drives. At the drive
that gives 3 dBm of output in the model, the gain difference is the model_gain row (at most 1 dB).
At the model's input 1 dB point and at the peak drive of the 16QAM signal below, compression and
AM-PM are each taken against their own small-signal gain and phase, the transistors' from an .ac
run of the whole circuit. The project holds the compression error to 0.25 dB and the AM-PM error
to 1.5 degrees at both drives and every corner. No whole-circuit run enters the model.

The sign-off run's figures follow, as generated from its run folders. Compression and AM-PM are
given as model / transistors, and the two rows on the fits give the errors of a model built from
the Rapp and Saleh fits instead of the tables, at the 1 dB point / at the 16QAM peak.

.. include:: results.rst
   :start-after: .. begin model
   :end-before: .. end model

At every corner the model follows the transistors within 0.04 dB of compression and 0.09 degrees
of AM-PM at both drives, and its input 1 dB point lies within 0.15 dB of the p1db bench's (the
model's output 1 dB point reads up to 0.16 dB higher). The chain's own small signal matches the composed networks
within 0.02 dB and 0.32 degrees. Before the chain ran on the package it compressed 0.2 to 0.4 dB
less than the transistors and turned the phase up to 2.9 degrees less (see "Model chain on the
package" in Design failures). The fits miss the AM-PM by more than the tables, so the model uses
the tables.

Note these limits before you use the model:

* It is memoryless. The bias lines, the cascode gate holds, the detector's hold capacitor and the
  supply decoupling have time constants that the model leaves out, so it says nothing of memory
  effects or of signals much wider than the 2 MBaud signal below.
* It answers only within the swept drive, whose top level is +3 dBm of available input.
* Its compression is that of the chain on the plan's package. On another package the share of the
  supply and ground wires in the compression differs.
* It gives no detector reading. The detector enters only as part of the output block's load.

Modulation
----------

The model bench passes a 16QAM signal at 2 MBaud through the model: 4096 symbols drawn with seed
2440, raised-cosine shaping with roll-off 0.35 at the transmitter alone, 16 samples a symbol, and
the source scaled so that the average output is 3 dBm. ACPR is the power in 2.7 MHz at 3 MHz
offset against the main channel, the worse side given. EVM is taken at the symbol centres after
the best complex gain, and the peak-to-average ratio is that of the input. These are model
figures, not transistor ones.

.. include:: results.rst
   :start-after: .. begin modulation
   :end-before: .. end modulation

.. image:: spectrum.png

The input spectrum is scaled to the same average power as the output. Its ACPR is the floor of
the shaping filter and the spectral estimate, so the output's ACPR is regrowth in the driver.

Because the model now follows the transistors closely at the 1 dB point and at the 16QAM peak,
moving its compression and AM-PM onto the whole circuit's at the three compared drives changes the
ACPR by at most 0.1 dB and the EVM by at most 0.04 points (the two "moved onto the whole circuit"
rows of the table above). The moved figures rest on three whole-circuit points, so they give the
direction and rough size of the error, not a transistor figure. The fitted model, in place of the
tables, reads the ACPR 0.7 to 1.9 dB lower, which is optimistic. With a peak-to-average ratio of
6.3 dB, the peaks of a 3 dBm average output lie about 2.3 to 3.3 dB into compression. You should
back off the average output if your system needs a lower ACPR or EVM.

Detector
--------

The reading is vdet - vdet_ref, averaged over the settled cycles of each p1db level. It rises with
every drive level at every corner, and the project rows hold it at 50 mV or more at 3 dBm output.

.. image:: detector.png

With no drive the two followers differ by their mismatch alone. ``make offset`` reads vdet -
vdet_ref at the operating point and over a short transient from it, in 100 fixed-seed mismatch
samples (seeds 1 to 100) at tt and at ss_cold.

=======================================================  =======  =======
Offset with no drive (make offset, extracted core, mV)   tt       ss_cold
=======================================================  =======  =======
Mean over 100 samples                                    -0.04    -0.04
Sigma                                                    3.64     3.66
Largest sample, magnitude                                9.34     9.37
=======================================================  =======  =======

At tt the reading is 0.18 mV at -25.3 dBm of output, 18.6 mV at -5.3 dBm and 119 mV at 3.0 dBm
(p1db bench of the signoff run). Three sigma of offset (11.0 mV, ``make offset`` on this
revision) is therefore about 9 % of the reading at 3 dBm, and one sigma equals the reading near
-12 dBm of output. To read low levels,
you can take vdet - vdet_ref once with the IP running (pd low) and no drive at rf_in, and subtract
it.

Power-down and start-up
-----------------------

The startup bench holds pd high for 100 ns, releases it with a 200 ps edge through 1 kohm and runs
to 1.2 us with no drive. The bench's reference is a 50 uA source from the bench supply whose
compliance ends at the supply (a tanh of the voltage across it with a 0.1 V scale), beside the
pin's 1 Mohm and 0.5 pF, so the supply current counts whatever the reference delivers.

In power-down a pfet and an nfet in series with the iref pin open the reference path, and an
nfet holds the mirror gate at vss, so the pfet mirror, every bias line and the replica loop are
off. The iref pin then rises to within 4 mV of the supply and the IP draws at most 3 nA through
it (a trial deck of the bias block outside the benches, schematic). The supply current with pd
high in the table below is therefore almost all the bench's own 1 Mohm. When pd falls, the
reference flows again, the mirror starts, and the replica loop's transconductor lifts vb_drv. A
small follower from the replica's drain to vb_drv starts the loop while the replica is still
starved, and stays below its threshold once the loop runs. The power-up time in the results
table runs from the pd edge until the supply current stays within 2 % of its final value. The results table gives the supply current with pd high, the time from
the pd edge until the supply current stays within 2 % of its final value, and the largest lines at
rf_out and in the drain common mode over the last 400 ns. The tran and p1db benches start from the
operating point with pd low, so the power-up transient belongs to this bench alone.

Apply the input only after pd has been low for the power-up time in the results table, and
remove it before pd rises. A driven input while pd is high or falling takes the balun's devices
beyond the rated range.

With pd high a driven input still turns the balun's two devices on, through the common-gate source
and the coupling MIM of the common-source gate. A pfet header gated by pd therefore cuts the
balun's loads off from vdd in power-down. The pddrive bench holds pd high through 1 kohm, drives
rf_in with +5 dBm available from 50 ohm at 2.44 GHz into a 50 ohm load, and averages the supply
current over the last 48 cycles of a 60 ns record. The project row pd_drive holds it to 10 uA.
This +5 dBm takes the balun's devices beyond the rated range, so the bench's figures describe the
supply current and the isolation in power-down, not a rating.

==============================================  =======  =======  =======  =======
Figure (pddrive bench, extracted core)          tt       ss_cold  ss_hot   ff_cold
==============================================  =======  =======  =======  =======
Supply current, pd high, +5 dBm input (uA)      3.51     2.53     3.19     3.57
Peak at rf_out (mV)                             5.6      5.7      6.4      4.6
==============================================  =======  =======  =======  =======

These figures come from the pddrive bench of the signoff run. The row is met at every corner, by a
factor of 2.8 or more, and about half of each figure is the bench's 1 Mohm beside the iref pin,
which the reference at its compliance feeds (1.6 to 2.0 uA). Before the header was added, the
same drive drew 2.0 mA at tt (see "Supply current in power-down under drive" in Design
failures). A peak of 4.6 to 6.4 mV still reaches rf_out in power-down with vdet and vdet_ref
open, about -37 to -34 dBm into 50 ohm if it were all carrier, so the IP attenuates the input by
roughly 40 dB when it is off. A reader's capacitance from vdet and vdet_ref to the board ground
raises the peak, mostly at the fourth and fifth harmonics of the input.

Crossings
---------

``make crossings`` runs the shortest bench of each block once at the crossings of the
specification's ranges, with driver_core extracted and the other blocks from their schematics.
The process, supply and temperature crossings come from the configuration benches/charac.toml.
The core bench holds no package, so the package crossings leave it out. Every bench ran, and no
case misses a row of the specification or of the project, except the supply crossing at 1 pH with
k = 0.5 at ff_cold, below.

======================================================  ====  =====  =====  ======  =====  ====  ====
Case (make crossings, extracted core)                   Gain  S12    mu     K       Cn     Tone  x   
======================================================  ====  =====  =====  ======  =====  ====  ====
tt                                                      14.7  -52.7  1.068  21.23   0.810  14.7  0.71
ss_cold                                                 15.5  -51.6  1.059  19.18   0.983  15.5  0.50
ss_hot                                                  13.3  -52.5  1.062  26.79   0.984  13.3  0.55
ff_cold                                                 16.8  -53.6  1.068  12.45   0.661  16.7  0.90
ss, 1.62 V, -40 C, R and C low                          14.0  -53.2  1.068  16.31   0.715  14.0  0.50
ss, 1.62 V, -40 C, R and C low, k = 0.5                 14.0  -47.3  1.068  8.55    --     --    --
ss, 1.62 V, -40 C, R and C low, 1 pH supply             13.9  -42.6  1.061  4.84    --     --    --
ss, 1.62 V, -40 C, R and C low, k = 0 and 1 pH supply   13.9  -75.7  1.052  387.37  --     --    --
ff, 1.62 V, 85 C, R and C low                           11.0  -54.6  1.068  28.36   0.661  11.0  0.63
ff, 1.62 V, 85 C, R and C low, k = 0.5                  11.1  -48.7  1.068  15.51   --     --    --
ff, 1.62 V, 85 C, R and C low, 1 pH supply              11.0  -44.1  1.064  9.29    --     --    --
ff, 1.62 V, 85 C, R and C low, k = 0 and 1 pH supply    11.0  -73.8  1.053  453.81  --     --    --
ff, 1.98 V, -40 C, R and C high                         18.5  -51.7  1.055  14.07   0.909  18.4  0.90
ff, 1.98 V, -40 C, R and C high, k = 0.5                18.6  -45.7  1.068  7.59    --     --    --
ff, 1.98 V, -40 C, R and C high, 1 pH supply            18.8  -40.6  1.037  3.81    --     --    --
ff, 1.98 V, -40 C, R and C high, k = 0 and 1 pH supply  18.3  -77.2  1.028  245.97  --     --    --
tt, k = 0.5                                             14.8  -46.7  1.068  11.00   --     14.7  0.71
tt, 1 nH RF grounds                                     15.0  -43.3  1.033  8.28    --     14.9  0.71
tt, 1 pH supply                                         14.8  -42.1  1.048  6.02    --     --    --
tt, k = 0 and 1 pH supply                               14.6  -75.6  1.038  388.55  --     --    --
tt, k = 0.5 and 1 nH RF grounds                         15.3  -37.7  1.068  4.21    --     --    --
tt, k = 0.5 and 1 pH supply                             15.0  -32.9  1.068  1.60    --     --    --
tt, 1 nH RF grounds and 1 pH supply                     15.2  -35.3  1.034  2.77    --     --    --
tt, k = 0 and 1 nH RF grounds and 1 pH supply           14.6  -72.6  1.024  293.15  --     --    --
ss_cold, k = 0.5                                        15.6  -45.6  1.068  9.46    --     15.6  0.50
ss_cold, 1 nH RF grounds                                15.8  -42.5  1.026  7.32    --     15.7  0.50
ss_cold, 1 pH supply                                    15.7  -40.4  1.039  4.79    --     --    --
ss_cold, k = 0 and 1 pH supply                          15.4  -80.1  1.028  409.25  --     --    --
ss_cold, k = 0.5 and 1 nH RF grounds                    16.1  -36.7  1.065  3.55    --     --    --
ss_cold, k = 0.5 and 1 pH supply                        16.4  -30.9  1.037  1.15    --     --    --
ss_cold, 1 nH RF grounds and 1 pH supply                16.3  -33.5  1.025  2.08    --     --    --
ss_cold, k = 0 and 1 nH RF grounds and 1 pH supply      15.5  -76.6  1.017  284.76  --     --    --
ss_hot, k = 0.5                                         13.4  -46.4  1.068  13.14   --     13.4  0.55
ss_hot, 1 nH RF grounds                                 13.6  -43.4  1.026  10.10   --     13.5  0.55
ss_hot, 1 pH supply                                     13.5  -41.2  1.040  6.82    --     --    --
ss_hot, k = 0 and 1 pH supply                           13.2  -80.9  1.028  555.24  --     --    --
ss_hot, k = 0.5 and 1 nH RF grounds                     13.8  -37.7  1.068  5.04    --     --    --
ss_hot, k = 0.5 and 1 pH supply                         13.9  -31.9  1.068  1.90    --     --    --
ss_hot, 1 nH RF grounds and 1 pH supply                 14.0  -34.5  1.026  3.09    --     --    --
ss_hot, k = 0 and 1 nH RF grounds and 1 pH supply       13.4  -77.6  1.017  387.62  --     --    --
ff_cold, k = 0.5                                        16.8  -47.7  1.068  6.84    --     16.8  0.90
ff_cold, 1 nH RF grounds                                17.0  -44.0  1.044  5.17    --     16.9  0.90
ff_cold, 1 pH supply                                    16.7  -43.3  1.059  3.88    --     --    --
ff_cold, k = 0 and 1 pH supply                          16.7  -73.0  1.053  222.03  --     --    --
ff_cold, k = 0.5 and 1 nH RF grounds                    17.3  -38.5  1.068  2.54    --     --    --
ff_cold, k = 0.5 and 1 pH supply                        16.6  -34.4  0.921  0.81    --     --    --
ff_cold, 1 nH RF grounds and 1 pH supply                16.9  -36.7  1.044  1.75    --     --    --
ff_cold, k = 0 and 1 nH RF grounds and 1 pH supply      16.5  -70.0  1.035  175.61  --     --    --
======================================================  ====  =====  =====  ======  =====  ====  ====

Gain and S12 (dB) are at 2.44 GHz, mu is the least from 0.1 to 10 GHz, K the least where the gain
is above 0 dB, Cn is Cn_eff/Cgd_eff of the extracted core, and the tone gain (dB) and x (V) come
from the tran bench. The Cn column comes from ``signoff sim benches/charac.toml core --samples 0``
at each case on this revision, and the other columns from the last ``make crossings``. A dash
marks a bench that the case did not run. The rows that join two package settings come from the
project rows mu_coupled, mu_stiff_supply and mu_stiff_uncoupled, which run the sp bench at their
own package on top of each case.

The ff crossing at 1.62 V and 85 C has the least gain (11.0 dB), and the ff crossing with high
capacitors has the greatest (18.5 dB). The ratio Cn_eff/Cgd_eff spans 0.661 (ff_cold and the ff
crossing at 1.62 V and 85 C) to 0.984 (ss_hot) against its window of 0.5 to 1.0. x follows vdd
through the divider, from 0.50 V at 1.62 V and -40 C to 0.90 V at 1.98 V.

The same script sweeps the supply wire against the coupling of the ground wires at the four
corners with the sp bench. Each cell gives the least mu from 0.1 to 10 GHz and S12 at 2.44 GHz
(dB):

==============  =============  =============  =============  =============
Supply wire, k  tt             ss_cold        ss_hot         ff_cold      
==============  =============  =============  =============  =============
1 pH, 0         1.038 / -75.6  1.028 / -80.1  1.028 / -80.9  1.053 / -73.0
1 pH, 0.3       1.048 / -42.1  1.039 / -40.4  1.040 / -41.2  1.059 / -43.3
1 pH, 0.5       1.068 / -32.9  1.037 / -30.9  1.068 / -31.9  0.921 / -34.4
0.3 nH, 0       1.038 / -77.9  1.028 / -83.0  1.028 / -83.4  1.053 / -75.4
0.3 nH, 0.3     1.062 / -49.1  1.051 / -47.7  1.054 / -48.5  1.068 / -50.2
0.3 nH, 0.5     1.068 / -41.1  1.068 / -39.5  1.068 / -40.4  1.068 / -42.3
1 nH, 0         1.038 / -78.8  1.028 / -84.2  1.028 / -84.3  1.053 / -76.3
1 nH, 0.3       1.068 / -52.7  1.059 / -51.6  1.062 / -52.5  1.068 / -53.6
1 nH, 0.5       1.068 / -46.7  1.068 / -45.6  1.068 / -46.4  1.068 / -47.7
2 nH, 0         1.038 / -79.1  1.028 / -84.5  1.028 / -84.6  1.053 / -76.6
2 nH, 0.3       1.068 / -53.7  1.061 / -52.8  1.065 / -53.7  1.068 / -54.5
2 nH, 0.5       1.068 / -49.1  1.068 / -48.2  1.068 / -49.0  1.068 / -50.0
==============  =============  =============  =============  =============


Every row holds with the supply wire from 1 pH to 2 nH and the coupling from 0 to 0.5, except the
stiff supply (1 pH) with k = 0.5 at ff_cold, where mu falls to 0.921, and S12 at ss_cold with the
same package is -30.9 dB, just inside its limit. With a stiff supply the bias block's 20 pF across
the supply pins closes a loop through the supply and the coupled vss wire. A trial that removed it
and placed the decoupling behind the feed (14 ohm from vdd to the tap, then 100 pF with 7 ohm in
series from the tap to vss) held mu at 1.028 or more at every corner and coupling, but put
1.962 V across a cascode into a 2:1 load at ss_cold, so it was not kept (see "Stability with a stiff supply" in Design failures). If your supply at
the die is stiff, keep the coupling from vss to the RF ground wires at 0.3 or less.

The crossings of process, supply and temperature were also run through the p1db bench on this
revision (``signoff sim benches/charac.toml p1db --corner ss_cold_lowrc,ff_hot_1v62,ff_cold_highrc
--samples 0``, run folder build/charac/crossings_p1db, extracted core):

==================================================  ===============  ============  ================
Figure (p1db bench, extracted core)                 ss_cold_lowrc    ff_hot_1v62   ff_cold_highrc
==================================================  ===============  ============  ================
Output P1dB (dBm)                                   5.45             5.07          5.75
Stress up to 3 dBm output (V)                       1.587            1.391         1.575
Bound (V)                                           1.95             1.95          1.98
Stress at the 1 dB point (V)                        1.703            1.485         1.618
Input at which the first device reaches it (dBm)    beyond sweep     beyond sweep  beyond sweep
Least Vds - Vdsat of M1 and M2 up to 3 dBm (V)      0.17             0.19          0.60
==================================================  ===============  ============  ================

ss_cold_lowrc is ss at 1.62 V and -40 C with R and C low, ff_hot_1v62 is ff at 1.62 V and 85 C
with R and C low, and ff_cold_highrc is ff at 1.98 V and -40 C with R and C high.

The stress bound holds at every crossing up to the top of the sweep, M1 and M2 stay saturated, and
OP1dB stays above 3 dBm.

Layout
------

driver_core is drawn by layout/driver_core.py and measures 165.75 um by 38.09 um. M1 and M3 share
one row: in each unit an M1 finger and an M3 finger sit on either side of a 0.3 um strip of
diffusion that is x, so no contact column carries x. The units stand in ABBA order, each on its
own diffusion island, with dummy islands at both ends, and both drains get 12 columns. The gate
tracks, the x straps and the cascode gate tracks swap heights once at the row centre. Cn1 and Cn2
sit on the diagonals of a quad of MIM units, and the two cross wires are 8.60 um each with exactly
one crossing. The two 2 kohm feed resistors and the two 1.4 pF hold capacitors of the cascode gates
sit left of the row, and a substrate tap ring surrounds the core. Every port and the internal
nodes x_p, x_n, cas_p and cas_n are labelled in the top cell. The drawn core passes ``signoff run
signoff/driver_core.toml`` with zero DRC errors, an LVS match, the neutralization row on the
extracted core and both layout faults caught. The schematic carries the drawn junction areas and
perimeters, which ``python3 layout/driver_core.py --junctions`` prints and a unit test compares.

.. image:: layout.png

The extraction (``signoff extract signoff/driver_core.toml driver_core``, capacitance only, summed
by layout/net_caps.py) gives these wiring figures:

==============================================  ==============  ============================
Figure (signoff extract, extracted core)        Value (fF)      Budget of the plan
==============================================  ==============  ============================
gate_p to x_n, gate_n to x_p                    3.25, 3.68      at most 5
gate_p to x_p, gate_n to x_n                    0.58, 0.82      counted in Cgd_eff
drain_p to gate_p, drain_n to gate_n            1.66, 1.60
x_p, x_n to every other net                     24.23, 23.42    at most 20, missed
gate_p, gate_n to every other net               35.83, 35.40
drain_p, drain_n to every other net             62.34, 63.57
cas_p, cas_n to every other net                 101.96, 102.03
largest difference between the sides            1.22 (drain)    at most 2
==============================================  ==============  ============================

Of the wiring on each internal node, about 10.4 fF goes to vss and 4.2 fF to the node's own drain.
About 5 fF of it lies in the Cn quad, and the rest is fringe from the neighbouring columns onto the
x strips and the two straps that run the length of the row (see "Fourth wiring attempt" in Design
failures). The cascode gates couple to their own drains unequally (8.57 fF on the p side, 5.20 fF
on the n side), which the 1.4 pF holds make negligible. Magic counts the gate edges in the
junction perimeters, as the kit's nfet model expects with permod = 1, which subtracts them.

Limits of this characterisation
-------------------------------

Only driver_core is drawn. The balun, bias, detector and tap network are simulated from their
schematics, and the first three carry estimated wire capacitance on their RF nets. The MIM area
of the tap network (about 51,000 um2) and of the balun's load filter (about 50,000 um2) is not
drawn yet. The extraction gives capacitance only, so inductive coupling between the drawn wires,
and between the bond wires and the die, is invisible to every extracted figure. The transformer
and the coils, the balun's tank coils among them, are lumped models with a Q of 10 and no coupling
to each other or to the package.
The modulation figures come from the model alone, with the limits given in its section, and no
transistor run checks them.
