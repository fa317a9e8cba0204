cacao-drive datasheet
=====================

cacao-drive amplifies a 2.44 GHz tone from a 50 ohm single-ended input to a 50 ohm single-ended
output with about 19 dB of power gain at 1.8 V. It draws about 15.5 mA at idle and reaches 3 dBm
of output well before it compresses. You feed it a 50 uA reference current into iref and hold pd
low to run it.

Unless a table says otherwise, every figure here comes from ``signoff run
signoff/cacao_drive.toml`` of this revision, in which driver_core is simulated from its extracted
layout and the balun, bias and detector from their schematics. The extraction gives capacitance
only, so inductive coupling between the drawn wires is invisible to every extracted figure. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V,
-40 C), with resistors and capacitors high at ss and low at ff. ngspice simulates no device noise
in a transient run, and no noise figure is given here.

Operating conditions and package
--------------------------------

The supply runs from 1.62 to 1.98 V and the temperature from -40 to 85 C. The IP has three ground
pins, which you must bond separately: vss for the core, the bias and the detector, vss_in for the
input coil and the balun, and vss_out for the transformer secondary and its MIM. Every bench
places the IP on this package model, with the 50 ohm ports, iref and pd referred to the bench
ground:

========================  ======================================================
Pin                       Model to the bench ground
========================  ======================================================
vdd                       1 nH, 0.2 ohm
vss                       0.2 nH, 0.05 ohm (three down-bonds)
vss_in, vss_out           0.5 nH, 0.1 ohm each, on opposite sides of the die
coupling                  k = 0.3 from vss to vss_in and to vss_out
========================  ======================================================

A single ground for the whole IP is not unconditionally stable at any corner on a 0.2 nH or
0.5 nH wire (see the design failures). The crossings below show how the margins move with
stronger coupling and longer RF ground wires.

Operating point
---------------

The tran bench runs the whole circuit from its operating point with pd low and a -20 dBm tone at
the input. Its figures are averages over the last 8.5 ns of the 43.5 ns record.

================================  =====  =======  ======  =======
Quantity                          tt     ss_cold  ss_hot  ff_cold
================================  =====  =======  ======  =======
Supply current (mA)               15.5   14.5     14.9    16.5
Common-gate bias current (mA)     1.99   1.83     1.86    2.16
Cascode gate vcas (V)             1.19   1.27     1.32    1.09
Internal node x (V)               0.36   0.36     0.44    0.30
================================  =====  =======  ======  =======

The headroom budget places x between 0.35 and 0.40 V. It holds at tt and ss_cold only, because
the vcas diode drifts more with temperature than M3 does. At the crossings (below) x is 0.32 V at
ff, 1.62 V, 85 C and 0.30 V at ff, 1.98 V, -40 C. The op1db row still holds at both ss corners.

Small-signal response
---------------------

The sp bench drives the whole circuit between two 50 ohm ports from 0.1 to 10 GHz.

==========================================  =======  =======  =======  =======
Figure at 2.44 GHz                          tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
Power gain (dB)                             18.9     20.0     17.7     21.5
S12 (dB)                                    -57.7    -56.2    -56.9    -59.0
S11, worst over 2.40 to 2.48 GHz (dB)       -25.1    -27.2    -19.3    -18.1
S22 (dB)                                    -3.4     -2.7     -2.7     -4.1
Gain above 0 dB from (GHz)                  0.41     0.36     0.40     0.39
Gain above 0 dB up to (GHz)                 6.64     6.46     6.09     7.66
==========================================  =======  =======  =======  =======

.. image:: sparameters.png

The gain stays above 0 dB from about 0.4 GHz to 6 to 7.7 GHz, so the plan's goal of less than
unity gain below 1 GHz and above 6 GHz is not met. The balun loads are resistive and only the
transformer band-limits the response.

Stability
---------

The least mu over the sweep lies at its ends, where S12 is negligible and mu is close to 1/abs(S22)
of the nearly lossless transformer. That figure says little about the active circuit, so the sp
post also gives K and mu over the frequencies where the gain is above 0 dB.

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
mu, least from 0.1 to 10 GHz                1.029    1.023    1.025    1.032
mu', least from 0.1 to 10 GHz               1.009    1.011    1.011    1.007
K, least where the gain is above 0 dB       14.2     11.1     16.0     6.43
mu, least where the gain is above 0 dB      1.087    1.085    1.087    1.086
mu with k = 0.5 on the package              1.039    1.033    1.035    1.040
==========================================  =======  =======  =======  =======

The least in-band mu lies at the low band edge, where mu is again set by abs(S22). All 100
fixed-seed mismatch samples at ss_cold are unconditionally stable with at least 9 dB of gain.

The pair has no tail and the transformer passes no common mode to rf_out, so a common-mode
oscillation would show in neither mu nor the output. ``make cmloop`` measures the common-mode
loop of the driver in the whole circuit on the package, with identical probes in both gate lines
driven in common mode (Middlebrook's general result from two injections), and the common-mode
resistance at the two drains.

==========================================  =======  =======  =======
Figure (make cmloop, extracted core)        tt       ss_cold  ff_cold
==========================================  =======  =======  =======
Loop gain at 10 MHz (dB)                    -41.5    -41.0    -39.8
Largest loop gain (dB)                      7.8      7.9      8.2
at (GHz)                                    1.01     0.96     1.08
Phase margin (degrees)                      89       87       91
Gain margin (dB)                            15.0     15.4     10.9
Least drain common-mode resistance (ohm)    -2.6     -2.6     -5.8
at (GHz)                                    1.68     1.56     2.06
==========================================  =======  =======  =======

The loop gain above 0 dB comes from the 1 nH vdd bond resonating with the 20 pF vdd decoupling
near 1 GHz. In a trial by hand on the schematic core, outside the make target, a bond of 0.01 nH
took the peak down to -21 dB at tt. The margins hold at
every corner run, and the startup bench sees no common-mode line after power-up. The drain
common-mode resistance is slightly negative near 2 GHz, so you must not load the drains in common
mode with a low-loss resonance (about 2.5 ohm in series with 4 pF would oscillate).

Neutralization
--------------

Cn1 and Cn2 are two 3.2 um square MIM units each (about 45 fF per side at nominal capacitance),
drawn on the diagonals of a quad so that both sides share the same gradient. They are set for
Cn_eff/Cgd_eff = 0.75 at tt, where Cgd_eff counts the drawn wiring from each gate to its own
internal node and Cn_eff the wiring to the opposite one. The core bench measures the ratio from
an AC run of the extracted driver_core alone, with 60 ohm at each gate and the transformer at
the drains.

==========================================  ===============  ===============  ===============  ===============
Figure                                      tt               ss_cold          ss_hot           ff_cold
==========================================  ===============  ===============  ===============  ===============
Cn_eff/Cgd_eff (core bench, extracted)      0.752            0.919            0.911            0.616
Gain with / without Cn, package (dB)        19.17 / 19.08    20.64 / 20.54    18.39 / 18.31    21.30 / 21.29
Gain with / without Cn, ideal ground (dB)   18.58 / 18.51    19.96 / 19.88    17.77 / 17.72    20.78 / 20.77
S12 with / without Cn, package (dB)         -61.1 / -60.8    -58.8 / -58.4    -59.5 / -59.1    -63.3 / -63.3
S12 with / without Cn, ideal ground (dB)    -89.0 / -77.2    -100.7 / -79.1   -101.5 / -79.2   -88.1 / -80.1
Input C per gate with / without Cn (fF)     365 / 371        361 / 366        352 / 353        375 / 376
Input G per gate with / without Cn (mS)     0.028 / 0.131    0.005 / 0.149    0.006 / 0.168    0.003 / 0.011
==========================================  ===============  ===============  ===============  ===============

All but the first row come from ``make worth``, which runs the worth bench on the schematic core
(``--schematic``), because it sets the Cn units to 1 aF by their schematic names. It holds one
copy of the circuit on the package and one on an ideal ground, the latter labelled so, and takes
the input admittance of each core in circuit from the differential gate currents.

On the ideal ground Cn improves S12 by 8 to 22 dB, which is the core's own reverse path. On the
package the grounds set S12 near -60 dB and Cn moves it by under 0.4 dB. Cn moves the gain by
under 0.1 dB, and it cuts the input conductance of each gate by a factor of 3 to 30. The S12 row
would be met without Cn too.

Large-signal response
---------------------

The p1db bench drives the whole circuit with a 2.44 GHz tone, each level a 33.5 ns transient from
a fresh operating point, and measures the last 8 cycles. The small-signal reference is taken at
-40 dBm, the grid steps by 1 dB from -20 dBm until both -9 dBm of input and 3 dBm of output are
passed, and a level 0.5 dB below the first compressed one is added, so the 1 dB point always
lies within a 0.5 dB step.

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
Small-signal gain at -40 dBm input (dB)     18.9     20.0     17.7     21.5
Output P1dB (dBm)                           6.7      6.2      6.0      6.9
Input P1dB (dBm)                            -11.2    -12.7    -10.7    -13.6
Supply power, largest up to 3 dBm (mW)      28.8     24.2     25.2     32.9
PAE at 3 dBm output (%)                     6.9      8.2      7.8      6.0
HD2 / HD3 at -20 dBm input (dBc)            -43.9 /  -43.4 /  -45.7 /  -41.0 /
                                            -54.8    -51.4    -56.8    -47.9
==========================================  =======  =======  =======  =======

.. image:: compression.png

Overdrive
---------

``make overdrive`` runs the overdrive bench at each corner: -20 dBm, then +10 dBm for 40 ns with
1 ns ramps, then -20 dBm again for 200 ns. Recovery runs from the end of the falling ramp until
the output tone stays within 0.1 dB of its level before the overdrive.

==========================================  =======  =======  =======  =======
Figure (make overdrive, extracted core)     tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
Supply current at -20 dBm (mA)              15.5     14.5     14.9     16.5
Supply current at +10 dBm (mA)              35.6     34.5     32.7     40.6
Output at +10 dBm input (dBm)               13.0     12.6     12.1     14.0
Recovery after the drive falls (ns)         41       50       25       38
==========================================  =======  =======  =======  =======

The class-A pair draws more than twice its idle current when it is driven into saturation, and
its output tone returns within 0.1 dB of its earlier level 25 to 50 ns after the drive falls.

Device stress
-------------

The drains idle at vdd through the centre tap and swing above it, so the cascodes carry more than
the 1.8 V for which nfet_01v8 is made (the kit names it a 1.8 V device). The p1db figures are the
peak over the settled cycles, the overdrive figure the largest from the start of the rising ramp
to the end of the falling one.

==========================================  =======  =======  =======  =======
Peak on M3 (V)                              tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
Vds at 3 dBm output                         1.97     1.80     1.68     2.25
Vgd at 3 dBm output                         1.22     0.95     0.88     1.52
Vds at the top p1db level                   2.39     2.29     2.01     3.06
Vgd at the top p1db level                   1.72     1.54     1.29     2.40
Vds at +10 dBm input (make overdrive)        4.65     4.07     3.77     5.71
==========================================  =======  =======  =======  =======

The top p1db level is -9 dBm of input at every corner.
The rated 3 dBm operation already exceeds 1.8 V of Vds at tt and ff_cold, and the stress grows
fast past the 1 dB point. The specification restricts the design to the 1.8 V devices, so this is
stated here and not designed out. You should keep the drive below the input 1 dB point in use.

Detector
--------

The reading is vdet - vdet_ref, averaged over the settled cycles of each p1db level. It rises with
every drive level at every corner.

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
Reading at 3 dBm output (mV)                117      141      114      122
==========================================  =======  =======  =======  =======

With no drive the two followers differ by their mismatch alone. ``make offset`` reads vdet -
vdet_ref at the operating point and over a short transient from it, in 100 fixed-seed mismatch
samples (seeds 1 to 100) at tt and at ss_cold.

==========================================  =======  =======
Offset with no drive (mV)                   tt       ss_cold
==========================================  =======  =======
Mean over 100 samples                       0.15     0.16
Sigma                                       3.71     3.73
Largest sample                              9.34     9.40
==========================================  =======  =======

The reading grows with output power, from 0.46 mV at -21 dBm of output to 47 mV at -1.3 dBm and
117 mV at 3 dBm (tt). Three sigma of offset (11 mV) is therefore about 10 % of the reading at
3 dBm, and one sigma equals the reading near -12 dBm of output. To read low levels, you can take
vdet - vdet_ref once with the IP running (pd low) and no drive at rf_in, and subtract it.

Power-down and start-up
-----------------------

The startup bench holds pd high for 100 ns, releases it with a 200 ps edge through 1 kohm and runs
to 1.2 us with no drive.

===================================================  ==========  ==========  ==========  ==========
Figure                                               tt          ss_cold     ss_hot      ff_cold
===================================================  ==========  ==========  ==========  ==========
Supply current with pd high (nA)                     0.65        0.11        2.4         0.36
Time to 2 % of final supply current (ns)             148         173         169         126
Largest line at rf_out, last 400 ns (dBm)            below -230  below -230  below -230  below -230
Largest drain common-mode line, last 400 ns (dBV)    below -243  below -243  -216        below -243
===================================================  ==========  ==========  ==========  ==========

A value "below" the table entry means that the record held no resolved signal, and the
measurement reported its 1 pV floor.

Crossings
---------

``make crossings`` runs the shortest bench of each block once at the crossings of the
specification's ranges, on the schematic and extracted core of this revision. The process,
supply and temperature crossings come from the configuration benches/charac.toml. The core bench
holds no package, so the package crossings leave it out. Every bench ran, and no case misses a
row of the specification. The project row mu_coupled misses in one case that combines two
crossings (below).

============================================  ======  =======  =======  =======  ======  ======  =====
Case                                          Gain    S12      mu       K        Cn      Tone    x    
============================================  ======  =======  =======  =======  ======  ======  =====
tt                                            18.9    -57.7    1.029    14.22    0.752   18.7    0.36
ss_cold                                       20.0    -56.2    1.023    11.06    0.919   19.8    0.36
ss_hot                                        17.7    -56.9    1.025    15.97    0.911   17.6    0.44
ff_cold                                       21.5    -59.0    1.032    6.43     0.616   21.3    0.30
ss, 1.62 V, -40 C, R and C low                18.8    -57.5    1.037    12.80    0.666   18.7    0.36
ff, 1.62 V, 85 C, R and C low                 16.1    -60.1    1.039    23.17    0.613   16.0    0.32
ff, 1.98 V, -40 C, R and C high               22.8    -56.9    1.019    5.62     0.849   22.6    0.30
tt, k = 0.5                                   19.1    -47.6    1.039    4.55     --      19.0    0.36
tt, 1 nH RF grounds                           19.4    -48.7    1.018    4.30     --      19.2    0.36
tt, k = 0.5 and 1 nH RF grounds               19.9    -39.4    1.030    1.54     --      --      --
ss_cold, k = 0.5                              20.2    -46.3    1.033    3.34     --      20.0    0.36
ss_cold, 1 nH RF grounds                      20.4    -47.3    1.015    3.37     --      20.2    0.36
ss_cold, k = 0.5 and 1 nH RF grounds          20.9    -38.2    1.007    1.04     --      --      --
ss_hot, k = 0.5                               17.9    -47.2    1.035    5.12     --      17.8    0.44
ss_hot, 1 nH RF grounds                       18.1    -48.2    1.020    5.84     --      18.0    0.44
ss_hot, k = 0.5 and 1 nH RF grounds           18.5    -39.2    1.033    1.80     --      --      --
ff_cold, k = 0.5                              21.8    -48.5    1.040    2.62     --      21.6    0.30
ff_cold, 1 nH RF grounds                      22.2    -49.6    1.011    2.19     --      21.9    0.30
ff_cold, k = 0.5 and 1 nH RF grounds          22.9    -40.0    0.936    0.71     --      --      --
============================================  ======  =======  =======  =======  ======  ======  =====

Gain and S12 (dB) are at 2.44 GHz, mu is the least from 0.1 to 10 GHz, K the least where the
gain is above 0 dB, Cn is Cn_eff/Cgd_eff of the extracted core, and the tone gain (dB) and x (V)
come from the tran bench. A dash marks a bench that the case did not run. The rows with both
k = 0.5 and 1 nH RF grounds come from the project row mu_coupled, which runs the sp bench at
k = 0.5 on top of each case, so they hold both package crossings at once.

Every crossing of the plan holds every row. The two package crossings together are beyond them,
and there the margin runs out: mu is 1.007 at ss_cold and 0.936 at ff_cold, where the IP is
potentially unstable. This case is listed in signoff/pending. The ff corner with high capacitors
has the highest gain (22.8 dB) and the least mu on the default package (1.019), and the ratio
reaches 0.85 there. x falls to 0.30 V at the ff crossings, as at ff_cold.

Layout
------

driver_core is drawn by layout/driver_core.py and measures 80.75 um by 36.75 um. M1 and M2 sit in
one row of two-finger units in ABBA order, M3 and M4 in a second row of four-finger units, each
row with dummies at both ends. Cn1 and Cn2 sit on the diagonals of a quad of MIM units, and the
two cross wires are 8.60 um each with exactly one crossing. A substrate tap ring surrounds the
core. Every port and the internal nodes x_p and x_n are labelled in the top cell.

.. image:: layout.png

The extraction (``signoff extract signoff/driver_core.toml driver_core``, capacitance only) gives
these wiring figures:

==============================================  ============  ============================
Figure                                          Value (fF)    Budget of the plan
==============================================  ============  ============================
gate_p to x_n, gate_n to x_p                    2.55, 2.55    at most 5
gate_p to x_p, gate_n to x_n                    3.50, 3.32    counted in Cgd_eff
x_p, x_n to every other net                     74.7, 73.9    at most 20, missed
difference between the sides                    0.73          at most 2
==============================================  ============  ============================

Most of the wiring on each internal node is sidewall coupling along the contact columns (about
32 fF to vss and 25 fF to the node's own drain). The coupling to the drain bypasses the cascode
and costs about 3 dB of S12, which stays near -57 dB.

Limits of this characterisation
-------------------------------

Only driver_core is drawn. The balun, bias and detector carry estimated wire capacitance on their
RF nets. The extraction gives capacitance only, so inductive coupling between the drawn wires,
and between the bond wires and the die, is invisible to it. The transformer and the coils are
lumped models with a Q of 10 and no coupling to each other or to the package. The complex-envelope
model is not built yet.
