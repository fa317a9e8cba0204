cacao-drive datasheet
=====================

cacao-drive amplifies a 2.44 GHz tone from a 50 ohm single-ended input to a 50 ohm single-ended
output with about 18 dB of power gain at 1.8 V. It draws about 15 mA at idle and reaches 3 dBm of
output well before it compresses. You feed it a 50 uA reference current into iref and hold pd low
to run it.

Every figure in this datasheet comes from the schematic, because no block is drawn yet. Unless a
table says otherwise, it comes from ``signoff run signoff/cacao_drive.toml`` of this revision.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold
(1.98 V, -40 C), with resistors and capacitors high at ss and low at ff. ngspice simulates no
device noise in a transient run, and no noise figure is given here.

Operating point
---------------

The tran bench runs the whole circuit from its operating point with pd low and a -20 dBm tone at
the input. Its figures are averages over the last 8.5 ns of the 43.5 ns record.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Supply current (mA)
     - 15.5
     - 14.6
     - 15.0
     - 16.3
   * - Common-gate bias current (mA)
     - 1.99
     - 1.83
     - 1.86
     - 2.16
   * - Cascode gate vcas (V)
     - 1.19
     - 1.27
     - 1.32
     - 1.09
   * - Internal node x (V)
     - 0.36
     - 0.36
     - 0.44
     - 0.30

The headroom budget places x between 0.35 and 0.40 V. It holds at tt and ss_cold only, because
the vcas diode drifts more with temperature than M3 does (see the design failures).

Small-signal response
---------------------

The sp bench drives the whole circuit between two 50 ohm ports from 0.1 to 10 GHz.

.. list-table::
   :header-rows: 1

   * - Figure at 2.44 GHz
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Power gain (dB)
     - 18.5
     - 19.8
     - 17.6
     - 20.7
   * - S12 (dB)
     - -85.4
     - -90.3
     - -92.6
     - -83.1
   * - S11, worst over 2.40 to 2.48 GHz (dB)
     - -17.8
     - -18.4
     - -16.7
     - -14.8
   * - S22 (dB)
     - -3.6
     - -3.1
     - -3.0
     - -4.0
   * - mu, least from 0.1 to 10 GHz
     - 1.024
     - 1.018
     - 1.018
     - 1.031
   * - mu', least from 0.1 to 10 GHz
     - 1.009
     - 1.011
     - 1.011
     - 1.007

.. image:: sparameters.png

The gain peaks near 2.0 GHz at ss and 2.3 GHz at ff, and its 3 dB band runs from about 1.3 to
4.0 GHz at tt. The gain stays above 0 dB from about 0.4 GHz to 6.3 to 7.9 GHz, so the plan's goal
of less than unity gain below 1 GHz and above 6 GHz is not met. The balun loads are resistive and
only the transformer band-limits the response.

The least mu lies at the ends of the sweep, where S12 is negligible and mu is close to 1/|S22|.
There the output is the transformer's secondary, a nearly lossless passive network, so |S22|
approaches 1 from below. Near 2.44 GHz mu is 1.4 or more at every corner. All 100 mismatch
samples at ss_cold pass, but the 1.1 margin that the plan asks for is not reached at the ends of
the sweep.

Neutralization
--------------

Cn1 and Cn2 (43.6 fF each at nominal capacitance) are set for Cn_eff/Cgd_eff = 0.75 at tt. The
core bench measures the ratio from an AC run of driver_core alone with 60 ohm at each gate and the
transformer at the drains.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Cn_eff/Cgd_eff (core bench)
     - 0.748
     - 0.904
     - 0.895
     - 0.622
   * - Power gain with / without Cn (dB)
     - 18.48 / 18.41
     - 19.81 / 19.74
     - 17.62 / 17.57
     - 20.73 / 20.72
   * - S12 with / without Cn (dB)
     - -85.5 / -76.6
     - -90.5 / -78.5
     - -92.8 / -79.0
     - -83.2 / -78.4
   * - Input capacitance per gate with / without Cn (fF)
     - 374 / 379
     - 365 / 362
     - 363 / 360
     - 387 / 393

The second group of rows comes from ``make worth``, which runs the worth bench with ``signoff sim``
at each corner. That bench takes the whole circuit's gain and S12 and the input capacitance of
driver_core alone, then sets both Cn to 1 aF and takes them again. The input capacitance run holds
the core's bias at its tt values.

Cn improves S12 by 5 to 14 dB and moves gain by less than 0.1 dB. Without Cn, S12 is still -76
to -79 dB, because the reverse path must also pass back through the balun, so the S12 row would be
met without Cn too.

Large-signal response
---------------------

The p1db bench steps the available input power from -24 to -4 dBm in 2 dB steps, each level a
33.5 ns transient from the operating point, and measures the last 8 cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Small-signal gain at -24 dBm input (dB)
     - 18.4
     - 19.8
     - 17.6
     - 20.7
   * - Output P1dB (dBm)
     - 7.4
     - 7.1
     - 6.7
     - 7.6
   * - Input P1dB (dBm)
     - -10.0
     - -11.6
     - -9.9
     - -12.1
   * - Supply power, largest up to 3 dBm output (mW)
     - 28.9
     - 24.5
     - 25.4
     - 32.7
   * - PAE at 3 dBm output (%)
     - 6.9
     - 8.2
     - 7.8
     - 6.1
   * - Second and third harmonic at -20 dBm input (dBc, tran bench)
     - -41.6 / -56.8
     - -40.7 / -55.3
     - -41.9 / -59.4
     - -41.1 / -50.0

.. image:: compression.png

Device stress
-------------

The drains idle at vdd through the centre tap and swing above it, so the cascodes carry more than
the 1.8 V rating of nfet_01v8 at full drive.

.. list-table::
   :header-rows: 1

   * - Peak on M3 (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Vds at 3 dBm output
     - 1.91
     - 1.75
     - 1.63
     - 2.20
   * - Vgd at 3 dBm output
     - 1.17
     - 0.91
     - 0.84
     - 1.47
   * - Vds at -4 dBm input (about 10 dBm output)
     - 2.84
     - 2.86
     - 2.43
     - 3.68
   * - Vgd at -4 dBm input
     - 2.18
     - 2.11
     - 1.73
     - 3.04

Note that the rated 3 dBm operation already exceeds 1.8 V of Vds at tt and ff_cold. Driving the
part into compression raises the stress further. The specification restricts the design to the
1.8 V devices, so this is stated here and not designed out.

Detector
--------

The reading is vdet - vdet_ref, averaged over the settled cycles of each p1db level. It rises with
every drive level at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Reading at 3 dBm output (mV)
     - 124
     - 146
     - 123
     - 126

At the lowest p1db level (-5.6 dBm of output at tt) the reading is 18 mV. Offset between the two
followers from mismatch has not been simulated yet, and it will limit the reading at low output.
Each follower holds its peaks on a 1 pF MIM with a 30 uA sink.

Power-down and start-up
-----------------------

The startup bench holds pd high for 100 ns, releases it with a 200 ps edge through 1 kohm and runs
to 1.2 us with no drive.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Supply current with pd high (nA)
     - 0.57
     - 0.03
     - 2.3
     - 0.27
   * - Time to 2 % of final supply current (ns)
     - 147
     - 170
     - 167
     - 124
   * - Largest line at rf_out, last 400 ns (dBm)
     - below -230
     - below -230
     - below -230
     - below -230
   * - Largest drain common-mode line, last 400 ns (dBV)
     - below -243
     - below -243
     - -211
     - below -243

A value "below" the table entry means that the record held no resolved signal, and the
measurement reported its 1 pV floor.

Limits of this characterisation
-------------------------------

Everything here is schematic. Wire capacitance is estimated on every RF net. Once driver_core is
drawn, its extraction will give capacitance only, so inductive coupling between the layout's
wires stays invisible to the extracted figures. The transformer and the coils are lumped models
with a Q of 10 and no coupling to each other. The complex-envelope model is not built yet.
