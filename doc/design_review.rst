Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
was worked as a concrete failing case, then fixed in the plan. The last column names the bench
or run that covers it. Unless a row says otherwise, that run is ``signoff run
signoff/cacao_drive.toml`` at all four corners, on the package model with driver_core extracted,
and the README and the datasheet give its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A Cn sized for a ratio of 0.85 at tt reaches 1.04 at ss with high capacitors, because the
       MIM unit grows 18.8 % while Cgd falls 3.5 %. Mismatch cannot show it.
     - serious
     - Cn units sized from the kit's MIM expression for the drawn unit. The extracted core reads
       Cn_eff/Cgd_eff of 0.81 at tt and 0.984 at ss_hot, 1.6 % inside the window.
     - spec:neutralization (core bench), every corner
   * - R2
     - Wiring from gate_p to x_n counted with Cgd instead of Cn moves the true ratio from 0.85
       to 0.99 at tt and 1.19 at ss.
     - serious
     - Gate-to-opposite-node wiring is part of Cn_eff, gate-to-own-node wiring part of Cgd_eff.
       The core bench injects into each internal node with the drains held at AC ground, so both
       land on the right side and drain-to-gate wiring on neither.
     - spec:neutralization on the extracted core; pytest (test_core) on a passive stand-in
   * - R3
     - A tenfold Cn cannot fail spec:mu, because the balun drives each gate from about 60 ohm.
     - serious
     - The planted fault neutralization_overshoot is aimed at spec:neutralization.
     - fault neutralization_overshoot
   * - R4
     - A series-R coil model of Q = 10 puts 20 to 38 ohm in the common-gate source, which
       halves its bias and unbalances the balun.
     - serious
     - DC-blocking MIM at rf_in, coils with wL/30 in series and 15wL in parallel, 2 mA in each
       balun device, and the common-gate replica carries N times the coil resistance.
     - tran bench prints the common-gate bias current (1.65 to 1.96 mA over the corners);
       spec:op1db at ss (4.7 dBm at ss_hot)
   * - R5
     - A model fitted to whole-circuit runs agrees with a held-out point of the same sweep
       whatever its terms are, so spec:model_gain could not fail.
     - serious
     - The model takes its parameters from block benches and is compared with one
       whole-circuit run.
     - spec:model_gain (model bench) and fault bias_lines_swapped, a top-level slip that the
       block benches do not share
   * - R6
     - A common-mode oscillation of the pseudo-differential pair reaches neither rf_out nor mu.
     - serious
     - The startup bench measures the drain common mode after the pd edge.
     - spec:quiet_cm (startup bench); make cmloop, which breaks the common-mode loop in the gate
       lines and in the drains at every corner
   * - R7
     - Halving the driver current may not fail spec:op1db if the devices compress square-law.
     - serious
     - The planted bias fault became cascode_bias, which leaves M1 in triode.
     - fault cascode_bias
   * - R8
     - The Miller term had the wrong sign in the plan.
     - minor
     - Sign corrected in the plan.
     - none needed (documentation)
   * - R9
     - An untuned secondary loses 1.7 dB instead of 1.2 dB.
     - minor
     - A shunt MIM at rf_out resonates the secondary.
     - spec:gain (sp bench)
   * - R10
     - Supply power of the class-A pair grows with drive and passes 45 mW near compression.
     - minor
     - spec:supply_power is taken from idle up to the 3 dBm output point.
     - spec:supply_power (p1db bench)
   * - R11
     - With x = 0.3 V, M1 reaches triode at the 3 dBm current peak at ss.
     - minor
     - x between 0.35 and 0.4 V.
     - superseded by R34 and R47: x now follows the supply, and the rows x_idle_p, x_idle_n and
       m1_saturation hold its window and M1's saturation at every corner
   * - R12
     - The drain peaks near 2.6 V at ff_cold and 3 dBm, stressing M3.
     - minor
     - The p1db bench records the peak Vds and Vgd of M3.
     - rows stress and stress_ff (p1db bench), which hold every RF device within 1.95 V (1.98 V
       at ff_cold) up to 3 dBm. Vds of M3 at ff_cold and 3 dBm is now 1.51 V
   * - R13
     - The primary drops about 50 mV of DC, so the drains idle below vdd.
     - minor
     - The headroom budget uses 0.89 V as the drain minimum.
     - p1db bench (peak swing at ss)
   * - R14
     - A detector follower biased near threshold releases in microseconds.
     - minor
     - A sink of at least 10 uA that the follower carries at idle.
     - detector design; the p1db bench reads vdet - vdet_ref per level
   * - R15
     - A 12 s library load for every run would break the CPU budget.
     - minor
     - None needed. signoff loads the kit once for a group of runs.
     - whole signoff run time in CI
   * - R16
     - A transient that starts at the pd edge spends 60 to 230 ns charging the bias lines.
     - minor
     - tran and p1db start from the operating point with pd low.
     - tran and p1db benches
   * - R17
     - The coupling divider to the driver gates was left out of the balun gain.
     - minor
     - The balun gain A includes the divider.
     - spec:gain (sp bench)

Second review
-------------

A second reading of the plan and the specification found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Gain, S12 and output power are held only on the schematic. Wiring in the drawn core that
       couples the drains to the gates could leave S12 at -28 dB or P1dB at 2.5 dBm with every
       row passing.
     - serious
     - Once driver_core is drawn, the sp and p1db benches run on the whole circuit with the
       extracted core, and gain, s12 and op1db are held there at their corners.
     - gain, s12 and op1db are held on the extracted core in every signoff run
   * - S2
     - No row shows that pd turns anything off. A bias generator whose pd switches miss the
       balun lines, or a pd pin left open, passes every row.
     - serious
     - The startup bench measures the settled supply current before the pd edge, and the
       project row pd_off holds it to at most 10 uA at every corner.
     - pd_off (startup bench): 1.6 to 2.0 uA over the corners, almost all of it the bench's 1 Mohm
       beside the iref pin, since the reference is counted (R50)
   * - S3
     - The detector can be dead or reversed while every row passes, because no row reads it.
     - serious
     - The p1db bench records vdet - vdet_ref at every drive level. The project rows
       detector_level (at least 50 mV at 3 dBm output) and detector_rising hold it at every
       corner.
     - detector_level and detector_rising (p1db bench): 115 to 141 mV, rising at every corner

Package revision
----------------

Short trials of the first circuit, run outside CI, found R18 to R23. The plan was revised with
three ground returns and a package model in every bench, and a reviewer who had no part in it
found R24 to R30 in the revision. Unless a row says otherwise, the run that covers it is
``signoff run`` of both configurations, with driver_core from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - With one vss for the whole IP, a bond wire of 0.1 nH takes mu to 0.96 at ff_cold, and
       0.3 nH takes S12 to -30.2 dB at ss_cold and mu below 1 at every corner.
     - serious
     - Three ground pins (vss, vss_in, vss_out), the package model in every bench, and the
       balun's bias decoupling returned to vss_in.
     - every locked row, run on the package. The single-ground case is in the design failures
   * - R19
     - The P1dB extractor reads 0.1 to 0.5 dB high, because its reference level is already
       compressed and it interpolates across 2 dB steps.
     - serious
     - Reference at -40 dBm, 1 dB steps from -20 dBm and a 0.5 dB step at the 1 dB point. The
       post refuses a point that misses these rules.
     - pytest (Rapp and Saleh curves on the bench's levels, within 0.05 dB); spec:op1db
   * - R20
     - With k = 0.5 between the ground wires, mu falls to 0.91 at ss_cold and 0.79 at ff_cold.
     - serious
     - The balun's bias lines decoupled to its own ground. The gain spread was not changed.
     - project row mu_coupled (k = 0.5, every corner); make crossings
   * - R21
     - The least mu over the sweep is about 1/abs(S22) of the passive transformer and says
       nothing of the active circuit.
     - minor
     - The sp post also gives the least K and mu where the gain is above 0 dB.
     - sp bench figures k_band_min and mu_band_min, in the datasheet
   * - R22
     - Cn five times too large leaves every small-signal row met, so its worth is unproven.
     - minor
     - None needed. The worth bench reports gain, S12 and input capacitance with and without Cn.
     - make worth (schematic core), on the package and on an ideal ground
   * - R23
     - Vds of M3 reaches 1.9 to 2.2 V at 3 dBm output on a 1.8 V device.
     - minor
     - Stated in the datasheet against the rating, with the overdrive case.
     - superseded by R34: the rows stress and stress_ff hold every RF device within the rated
       range up to 3 dBm; make overdrive for the overdrive
   * - R24
     - Block benches cannot see the loop through the grounds, which moves the gain by about
       0.7 dB at ff_cold.
     - serious
     - Block benches keep their ground pins, and the model joins them through the package.
     - model bench figure package_loop_db (0.34 to 0.48 dB over the corners) and
       spec:model_gain
   * - R25
     - The Cn fault edits only the schematic, while the benches simulate the extracted layout.
     - serious
     - The fault patches the layout script and the schematic alike and redraws the GDS.
     - fault neutralization_overshoot in the driver_core configuration
   * - R26
     - The worth bench names schematic devices, and ``make worth`` hid its failures behind a pipe.
     - serious
     - The bench runs with ``--schematic`` and says so, and the target has no pipe.
     - make worth
   * - R27
     - The gain ceiling at ff_cold sat above the gain at which the k = 0.5 case failed.
     - serious
     - With the balun's decoupling on vss_in the k = 0.5 case held at 21.6 dB at ff_cold in the
       first circuit, so no lower ceiling was set. The premise came from the trial with the
       decoupling on vss. The IP now has 16.8 dB at ff_cold, and mu is 1.068 there at k = 0.5.
     - project row mu_coupled
   * - R28
     - A sparse grid leaves the 3 dBm readings (supply power, PAE, detector) between distant
       levels.
     - minor
     - 1 dB steps from -20 dBm until both -9 dBm input and 3 dBm output are passed. The post
       refuses a 3 dBm reading across a wider step.
     - pytest; spec:supply_power and the pae stretch row
   * - R29
     - 5.6 fF more from a gate to the opposite internal node takes the ratio to 1.0 at ss_cold.
     - minor
     - At most 3 fF beyond the 2 fF estimate, and x_p and x_n labelled in the top cell.
     - extraction gives 3.25 and 3.68 fF from each gate to the opposite node (stacked row);
       spec:neutralization on the extracted core
   * - R30
     - On the package the grounds set S12, which hides the worth of Cn.
     - minor
     - The worth bench reports an ideal-ground copy as well, labelled so.
     - make worth

Tuned balun, lower driver current and the model bench
-----------------------------------------------------

The balun's loads became tanks, the driver pair dropped to 3.8 mA a side into a 455 ohm load,
and the model bench was built. A reviewer who had no part in these changes read the
specification, the plan and a description of the changes, worked them by hand and found R31 to
R33. The same review checked the start-up time constants (1.6 ns for the tank, 3.5 to 3.8 ns for
the gate feeds), found no slow or common-mode resonance in the tank, put the tank's centre at
2.37 to 2.63 GHz over the MIM corners with the two halves moving together, and found that the
0.05 dB refusal rule of the model's sweeps cannot void the row on a healthy circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The tank lowers the balun's gate transimpedance from about 84 to 60 ohm, so at ss_hot the
       1 dB point moves up to about -10 dBm input, where the common-gate device swings about
       2 mA on its 2 mA bias and the driver 3.5 mA on 3.8 mA. By hand, both stages reach their
       class-A limits where op1db is read.
     - serious
     - None. The transistors hold the row with margin: op1db is 5.4 dBm at ss_cold and 4.7 dBm at
       ss_hot in the p1db bench, against at least 3 dBm. The common-gate current at that drive was
       not recorded.
     - spec:op1db (p1db bench, ss_cold and ss_hot)
   * - R32
     - Supply power rises with drive, so PAE at 3 dBm computed from the idle power reads high.
     - minor
     - Already so. The p1db post reads the supply power at the 3 dBm point, interpolated between
       the stepped levels.
     - the pae stretch row (p1db bench, tt)
   * - R33
     - The block networks join exactly, so the row compares compression only, which is at most a
       few tenths of a dB at the 3 dBm drive. A model with a flat AM-AM would still pass.
     - minor
     - The fits are tested on known curves, the model bench prints its own compression at the
       drive (model_compression_3dbm_db), and the datasheet plots the model's whole curve against
       the p1db levels.
     - pytest (test_envelope); model bench figures; the datasheet's compression plot

Devices within the rated range, the model in compression and power-down under drive
-----------------------------------------------------------------------------------

Once every row of the specification was met with the core drawn, review runs on copies of that
revision found R34 to R40, and a reviewer who had no part in the revised plan found R41 by reading
and hand calculation. The fixes below were then built. R42 to R46 concern the closed-loop power
mode, which is not built yet, and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - At 3 dBm output Vds of M3 reached 2.17, 2.17, 1.99 and 2.36 V (tt, ss_cold, ss_hot,
       ff_cold) against the 1.95 V to which the kit's nfet_01v8 model holds, so OP1dB, PAE and
       the model's compression rested on the model outside its range.
     - serious
     - Each cascode gate has its own node, fed from vcas by 2 kohm and held by 1.4 pF, and vcas
       comes from a divider at 0.88 of vdd, so x rides up with the supply. The stress figure
       counts every device that carries RF (core, balun, detector) and both sides.
     - rows stress and stress_ff (p1db bench, every corner); make vswr and make overdrive for the
       mismatched load and the overdrive
   * - R35
     - At the 3 dBm drive the model is barely compressed, so the model_gain row passes a model
       whose AM-PM is three times too large or of the wrong sign.
     - serious
     - The model bench runs the whole circuit at the model's input 1 dB point and at the 16QAM
       peak drive, and compares compression and AM-PM there.
     - rows model_compression_p1db, model_compression_peak, model_ampm_p1db and model_ampm_peak
       (model bench, every corner)
   * - R36
     - The core's sweep was driven through 100 ohm a side, so the model compressed 0.2 to
       0.45 dB less than the whole circuit, and the datasheet called its regrowth pessimistic.
     - serious
     - The core is swept behind the balun itself, AM-AM and AM-PM are held as tables in 1 dB
       steps, and the datasheet states the direction of the error from the comparison of R35.
     - the rows of R35; pytest (test_table)
   * - R37
     - With pd high and +5 dBm at rf_in the IP drew 2.01 mA through the balun's loads.
     - serious
     - A pfet header with its gate on pd cuts the balun's loads off in power-down.
     - row pd_drive (pddrive bench, every corner)
   * - R38
     - The cascode row gave drain_p 16 drain columns and drain_n 15, and gate_n's track ran
       closer to the source strap, so the two sides differed by 7.5 and 6.9 fF.
     - minor
     - One diffusion island for every unit, both drains with 12 columns, and the gate and cascode
       gate tracks swapped at the row centre. The sides now differ by at most 1.22 fF (gate 0.43,
       x 0.81, drain 1.22, cascode gate 0.07 fF).
     - ``signoff extract signoff/driver_core.toml`` with layout/net_caps.py; pytest (test_net_caps)
   * - R39
     - The schematic's junction areas were not the drawn ones, so the worth bench on the
       schematic ran off tune.
     - minor
     - The layout script prints the drawn areas and perimeters, and the schematic carries them.
     - pytest (test_junctions)
   * - R40
     - The x wiring budget of 20 fF was dropped for a ratio window that a larger Cn could have
       met.
     - minor
     - The core was redrawn as one stacked row. The window holds with the Cn units unchanged, and
       x carries 24.2 and 23.4 fF, still above 20 fF after four recorded attempts.
     - signoff/pending (x_wiring); spec:neutralization on the extracted core
   * - R41
     - Static CMOS sees the full supply, 1.98 V at ff_cold, above a flat 1.95 V bound.
     - serious
     - The bound is 1.95 V or the corner's supply, whichever is higher, and the row holds the
       devices that carry RF.
     - rows stress (1.95 V) and stress_ff (1.98 V)

Stiff supply, replica, reference and supply step
------------------------------------------------

Review runs on copies of the revision above found R47 to R53, and a reviewer who had no part in the
revised plan found R54 to R57 by hand calculation and short trials. R58 was found in the core
bench, and R59 in whole-circuit trials with a pd edge under drive. The fixes below were then built.
The run that covers each row is named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R47
     - The window of 0.35 to 0.40 V for x served a fixed vcas, while the divider now puts x at
       0.51 to 0.90 V.
     - minor
     - The headroom budget gives x at idle between 0.45 and 0.95 V, with M1 saturated at the
       trough of x at 3 dBm.
     - rows x_idle_p and x_idle_n (startup bench) and m1_saturation (p1db bench), every corner
   * - R48
     - The replica's cascode finger has its drain at vb_drv, below x at ff_cold, so it runs in
       triode and the pair runs 11 % above its 3.8 mA a side.
     - minor
     - A transconductor holds the replica's drain at a fixed fraction of vdd and drives vb_drv.
     - row pair_tracking (pair bench, every corner); the step and low-current trials in the
       design failures
   * - R49
     - Into a 2:1 load at the 3 dBm drive, four of eight phases put more than 1.95 V across a
       device at ss_cold and ss_hot, and the absolute maximum input of -12.0 dBm lay below the
       drive that 3 dBm needs at ss_hot.
     - serious
     - The tap's feed resistor and MIM terminate the drains' second harmonic, which lowers the
       drain peaks, so the bound holds into 2:1 at the 3 dBm drive at every corner (1.932 V at
       ss_hot, the least margin) and no back-off is needed. The vswr bench runs at every corner,
       and the datasheet gives the absolute maximum per corner, at the input and at the output.
     - make vswr at every corner; p1db figures stress_bound_pin_dbm and stress_bound_pout_dbm
       (no level of the sweep reaches the bound at any corner)
   * - R50
     - In power-down iref was shorted to vss, so the 50 uA reference kept flowing, which the
       fixture's ideal reference hid.
     - serious
     - A series switch opens the reference in power-down and the mirror gate is held off. The
       fixture's reference is fed from the bench supply with a real compliance.
     - rows pd_off (startup bench) and pd_drive (pddrive bench), every corner
   * - R51
     - With a stiff supply at the die, mu fell to -1.9 at k = 0 and to 0.92 at k = 0.3, and the
       drains oscillated in common mode at 4.98 GHz at ff_cold.
     - serious
     - A tap network (13.2 ohm feed from vdd at tt, 2.2 pF from the tap to vss) damps the drains'
       common mode, and 100 pF of supply decoupling moves the loop of the bias block's 20 pF and
       the vss bond below the band. The fixture names the supply wire (package_lvdd). A stiff
       supply with k = 0.5 stays unstable at ff_cold (mu 0.921), which no row asks for.
     - rows mu_stiff_supply, mu_stiff_uncoupled, quiet_stiff_supply and
       quiet_cm_stiff_supply, every corner; make crossings; make cmloop; fault
       tap_network_removed
   * - R52
     - The chain sweep ran on ideal grounds, so the model missed the package's share of the
       compression (up to 2.9 degrees of AM-PM at ff_cold).
     - serious
     - The chain sweep runs on the package fixture, and its tables are taken against its own
       small signal, so the linear package is still composed once. The model rows are 0.25 dB
       and 1.5 degrees.
     - rows model_compression_p1db, model_compression_peak, model_ampm_p1db and
       model_ampm_peak (model bench, every corner)
   * - R53
     - The Makefile installed packages with pip into the system's Python, which a distribution
       refuses.
     - minor
     - The Makefile makes a virtual environment in build/venv and runs every Python command
       from it.
     - .ci/run on a clean clone with an empty HOME
   * - R54
     - Damping the drains' common mode moves their second-harmonic termination, which sets the
       stress.
     - serious
     - The tap network is judged by the large-signal rows at ss_cold and into 2:1 as well as by
       mu, and its 2f0 impedance is chosen to lower the drain peaks.
     - rows stress and op1db (p1db bench); make vswr
   * - R55
     - No source-follower level shift keeps the replica's cascode finger saturated both at
       ff_cold at 1/16 of full current and at ss_cold at full current.
     - serious
     - The replica's drain is held at a fixed level by a one-stage transconductor that drives
       vb_drv, compensated at vb_drv and started from pd high.
     - row pair_tracking; row startup (startup bench); the loop-gain and start-up trials in the
       design failures
   * - R56
     - With vb_drv fed by the replica's gm alone, a step at 1/16 of full current settles in
       more than 113 ns, too slow for a loop that must lock within 1 us.
     - serious
     - vb_drv is driven by the transconductor. The loop bench of the power-control mode is not
       built yet.
     - the step trial in the design failures; signoff/pending (power_control)
   * - R57
     - vcas followed vdd through 13.2 kohm and 5 pF, so a 10 ns supply step from 1.62 to
       1.98 V put up to 2.47 V across M4 while x lagged.
     - serious
     - The divider is compensated by a MIM across its top leg, so vcas follows a supply step
       within 26 ns. The balun's loads hang from vdd through a 75 ohm, 100 pF filter, because a
       step on their supply kicked the driver gates through the coupling MIMs (2.318 V at
       ss_cold before).
     - make supplystep, every corner (1.985 V at ff_cold, 14 mV inside the bound)
   * - R58
     - Swinging drains made the core bench count drain-to-gate wiring as Cgd_eff, reading the
       ratio 15 % low (0.69 for 0.81 at tt).
     - serious
     - Drains held at the supply, and a known-answer test on a passive stand-in.
     - spec:neutralization; pytest (test_core)
   * - R59
     - A tone at rf_in while pd is high or falling takes the balun's devices beyond the rated
       range, and no bench combines drive with a pd edge.
     - serious
     - The datasheet gives an enable sequence.
     - none, a usage rule
