Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and its fix. Figures
come from the schematic.

Cascode gate voltage did not follow M3
--------------------------------------

The first vcas diode (W = 2 um, L = 0.5 um at 40 uA) sat at 0.91 V at tt, far below the 1.21 V
that puts x at 0.375 V. A longer diode (W = 1 um, L = 1.2 um) reached 1.24 V at tt but fell to
1.20 V at ss_cold, where M3 needs 1.30 V, because its high overdrive gives it the opposite
temperature drift of M3. The diode is now the narrowest device at the length of M3 (W = 0.42 um,
L = 0.15 um) at 65 uA, so its threshold follows the process. Its overdrive still drifts more than
that of M3 with temperature. The tran bench of the sign-off run reads x at 0.36 V at tt and
ss_cold, 0.44 V at ss_hot and 0.30 V at ff_cold, so the 0.35 to 0.40 V window of the headroom
budget holds at tt and ss_cold only. This is open, and no row of the specification misses
because of it in the runs so far.
The diode has since given way to a divider from vdd (see Cascodes beyond the rated range).

Detector reference at the wrong level
-------------------------------------

The first vb_det replica stacked a follower copy on a diode-connected sink copy. That put vdet
near 0.78 V instead of 0.3 V, and left the pfet source only 30 mV at ss_cold and 1.62 V. The
follower copy now sits on a 40 kohm res_high_po, which holds its source near 0.3 V, and the sink
gate comes from its own diode.

Balun devices ran hot from their replicas
-----------------------------------------

Diode-connected replica fingers at 2 mA/24 and 2 mA/48 set 2.34 mA in the common-gate device at
tt, because a replica finger runs at Vds = Vgs while the balun devices sit near vdd. The replica
currents are trimmed to 68 uA and 29 uA, which give 0.889 V and 0.797 V, the gate voltages that
set 2.0 mA in each balun device at tt.

Coupling divider smaller than budgeted
--------------------------------------

With a 1 pF coupling MIM the balun passed only 0.73 of its output to each driver gate, because a
gate of M1 with its neutralizing capacitor loads about 0.36 pF, not 0.2 pF. The coupling MIMs are
now 1.4 pF and the gate feeds 2 kohm, which keeps the feed time constant under 5 ns.

Balun halves out of balance
---------------------------

With a 28-finger common-gate device the common-source side was 0.26 dB short even at 56 fingers,
because its gain grows slowly with width. The common-gate device is now 24 fingers (52 ohm input)
and the common-source device 48 fingers, which balance within 0.2 dB at every corner.

Detector sink in triode
-----------------------

The first sink (W = 4 um, L = 1 um) needed 0.92 V on its gate and had 0.27 V of Vdsat against
0.3 V across it. It is now four 4 um fingers (W = 16 um), with Vdsat near 0.12 V at 30 uA.

Neutralization ratio read low
-----------------------------

A single injection into x_p, reading the gate current per volt on x_p, gave a ratio of 0.655
against 0.742 at tt, because x_n also moves through the transformer. The core bench now injects
into x_p and into x_n in two AC runs and solves both for the two capacitances. It reports the side
farther from 0.75, because a ratio read from gate_p alone missed a fault on Cn2.

Transformer primary detuned
---------------------------

The first primary MIM (w = l = 7 um) left the drain load at 358 - j61 ohm at tt. The MIM is now
6.2 um square and the primary 23.7 nH, which give 350 + j1 ohm.

Bench slips caught by the measurements
--------------------------------------

The p1db bench first wrote the detector columns as v(vdet) and v(vdet_ref), and the post refused
the record because it names its columns vdet and vdet_ref. The tran bench first printed the
supply current in amperes under a milliampere name. The first worth bench indexed the scalar
S-parameter vectors of a one-point sweep and printed vectors of an earlier plot, and ngspice voided
the run. All three benches were mended.

Quiet rows not measured on a settled record
-------------------------------------------

On the first whole sign-off run the startup post refused its record at tt, because the drain
common mode was constant to the last digit over the last 400 ns and its largest spectral line
came out as minus infinity in dBV. The post now raises a line below 1 pV to that floor and says
so on stderr. The floor lies six decades under ngspice's voltage tolerance, so it can only ever
stand for "no resolved signal". The pd-high supply current (0.57 nA at tt) also looked like a
figure in the wrong unit to the sign-off tool, and the startup bench now declares it as printed.

One ground for the whole IP
---------------------------

The first circuit returned the input coil, the balun, the core and the output secondary through
one vss. On the package that ground is a shared impedance in the input and output loops, which
closes a feedback path around the whole gain. The sp bench was run (``signoff sim`` at each
corner, schematic) on a copy of this revision whose three grounds were joined on the die and
bonded through one wire of 0.2 nH or 0.5 nH:

.. list-table::
   :header-rows: 1

   * - One ground wire
     - S12 at 2.44 GHz (dB)
     - Least mu, 0.1 to 10 GHz
     - Least K
   * - 0.2 nH, 0.05 ohm
     - -32.4 to -35.8
     - 0.68 (ff_cold) to 0.97 (ss_hot)
     - 0.17 to 0.64
   * - 0.5 nH, 0.05 ohm
     - -28.1 to -31.6
     - -0.36 (ff_cold) to 0.64 (ss_hot)
     - negative at every corner

No corner is unconditionally stable. The IP now has three ground pins (vss for the core, the
bias and the detector, vss_in for the input coil and the balun, vss_out for the secondary and its
MIM), and every bench places them on the package model of the datasheet.

Balun bias decoupled to the core's ground
-----------------------------------------

With the grounds split but the decoupling MIMs of vb_cg and vb_cs still returned to vss, the core's
ground bounce reached the balun between gate and source. The same sp runs gave S12 of -38.0 to
-41.0 dB and a least mu of 1.02 to 1.03 with the package's k = 0.3, and with k = 0.5 mu fell to
0.92 at ss_cold and 0.79 at ff_cold (least K 0.64). Both MIMs now return to vss_in, the ground of
the devices whose gates they hold. With k = 0.5 the least mu is then 1.032 to 1.037 and S12 is
-48 to -52 dB at the four corners, and the project row mu_coupled holds that case.

Second transient from a wrong operating point
---------------------------------------------

On the package the p1db bench hung at its second drive level. The second ``tran`` of the
session started from an operating point with the detector output at -68 V and the pfet mirror at
0.25 V, and ngspice crawled through it with tiny steps. The coupled ground wires are the only new
elements. The bench now runs ``reset`` before each level, so that every level starts from a fresh
operating point, and a two-level trial then gave the same operating point at both levels.

Internal nodes over their wiring budget
---------------------------------------

The plan allows 20 fF of drawn wiring on each internal node. The first drawn core put about 74 fF
on x_p and on x_n (extracted, ``signoff extract``), most of it sidewall coupling along the contact
columns that carry x in both rows: about 32 fF to vss, 25 fF to the node's own drain, 8 fF to the
other x and 3 fF to vcas. Contact columns widened to 1.6 um brought it to 66 fF. A stacked row in
which M1 and M3 share the x diffusion gave 30 and 35 fF, but the sides then differed by 4.5 fF
against the 2 fF allowed, and the drains came within 0.6 um of the M1 gates, which added 1.3 fF
from gate to drain and pulled Cn_eff/Cgd_eff down to 0.65. The two-row floorplan was kept then, and
the single row of the fourth attempt replaced it. The drain-to-x coupling bypasses the cascode and
costs about 3 dB of S12 at tt (-57.7 dB in the sp bench of the signoff run, against -61.1 dB from
make worth on the schematic core without wire estimates), far inside the specification's -30 dB.

Layout rule slips
-----------------

The first drawings of the core failed DRC or LVS in these places, each mended in the layout
script. Breaks between cascode islands shifted the column grid, so the island gap is now twice the
pitch less one column. Ring corners doubled their contacts, so the side cuts stop short of the
corners. A dummy gate pad's met1 lay 0.115 um from the next column. The tabs from the capacitor
plates to the far x track broke Magic's 1.34 um spacing from capm to other met3, so they moved to
met2 and the x tracks run on met1 inside the capacitor quad. Some cascode diffusion lay more than
15 um from a tap, so a tap strip now crosses the ring above the cascodes. With unequal units the
gate riser reached only the lowest plate, so each unit has its own riser.

The redraw for the self-biased cascode met these. The two hold capacitors first had bottom plates
of their own 0.6 um apart (capm.2b, and Magic's capm spacing to other met3), so they now share one
plate. The cascode gate contacts at the outer columns of a unit lay beyond the end of their poly
bar, so each bar reaches past its contacts. Where the column metal stops short of an x strap, the
mcon cuts first ran off the li and off the 5 nm grid, so they are now kept inside the li span and
centred on the grid. The met3 jumper of the narrow x straps was under the 0.3 um minimum width.

Bias fault read as a crash
--------------------------

On the first whole run with the in-band stability figures, the planted cascode_bias fault was not
caught. With M1 in triode the gain is nowhere above 0 dB, the sp post refused the in-band
figures and exited non-zero, and that voided the gain row that should have failed. The in-band
figures gate nothing, so the post now leaves them out with a note when the band is empty or runs
off the sweep, and the fault is caught again.

Bench slips in the characterisation decks
-----------------------------------------

ngspice reads ``>`` in a ``let`` line as output redirection, so an early p1db deck wrote a file
named ``0.98`` and ran a level it did not need. The decks now write ``gt``, ``lt``, ``ge`` and
``eq``. A vector first made inside one tran plot is not seen from the next, so every vector that
the p1db loop carries is made before the first level. ``meas`` prints lines that the sign-off
tool reads as figures, so the p1db gain estimate uses ``integ`` instead. In the cmloop bench a
point count taken in one AC plot and used in the next voided the run, the complex frequency vector
printed complex frequencies, and margins read at the sweep point after each crossing were about 5
degrees off near 1 GHz, so the bench counts in each plot, takes the real part and interpolates at
100 points a decade. The offset bench first used a vector of the operating-point plot inside the
transient plot and now names the plot.

Once the core was drawn, Cn became two units a side, and the worth bench still altered the old
instances xcn1 and xcn2, so ngspice voided its run even on the schematic. It now sets all four
units. The first crossings table printed two labels on one line for the cases with 1 nH ground
wires, because the row mu_coupled adds a second sp run to each case, and the table now takes the
first.

Model bench
-----------

The block benches first measured their networks with .sp port sources. A port's 50 ohm also
loads the operating point, so the supply and ground pins could not be ports that way. The port
decks now hold every port with an ideal source at its DC level and drive one at a time in an .ac
run, which gives the admittance matrix directly. Composed with the package, the two blocks then
gave S21 within 0.01 dB of the whole circuit's sp bench at tt (18.871 against 18.866 dB).

The drive sweeps first ran with the 2 ps step of the p1db bench and took about 17 s a level. A
5 ps step moved no level's compression by more than 0.004 dB and runs 2.3 times faster, so the
sweeps use it. The whole-circuit run that the model is compared with keeps 2 ps.

ngspice substitutes neither a ``.param`` in an ``alter`` line nor a loop variable in the middle
of a word. The output sweep therefore drives its gates from sources stacked on a DC source at the
gate bias, and the port decks write ``vport_{$port}`` with braces.

The first wiring slip tried for the model's fault, vb_cg and vb_cs swapped in the bias instance
of the top level, moved the transistor gain by only 1.2 dB at tt, which would not be caught
reliably against the 1 dB limit. Returning the driver core to vss_in moved it by 0.5 dB. The
fault kept, vb_drv and vcas swapped, moves it by 24 dB.

The output sweep's second level sat at -24 dB re 1 V, where the first PAE attempt's core was
already 0.055 dB compressed, and the bench refused its fit against the 0.05 dB small-signal rule,
which voided the row at ss_cold. A level at -34 dB now follows the -46 dB reference, so a core
that is linear at small drive cannot fail the rule.

Third wiring attempt
--------------------

The third attempt stacked M1 and M3 on shared diffusion in a single row, so that no contact column
carries x. Each of the 24 units holds two M1 and two M3 fingers around one drain column (vss, M1,
x, M3, drain, M3, x, M1, vss), in ABBA order with two dummy fingers at each end. The x strip
between an M1 and an M3 finger is 0.3 um wide and carries no current along its length, so it has a
single licon and a bare via stack under its own strap. The x_p and x_n straps run on met2 across
the middle of the row, 3 um apart, into the unchanged Cn quad. The M1 gates of each unit join in a
poly bar below the row, and every cascode gate joins one bar above it. This drawing passed DRC and
LVS (``signoff run signoff/driver_core.toml --only drc,lvs``). The extraction (``signoff extract
signoff/driver_core.toml driver_core``, extracted layout) gave:

.. list-table::
   :header-rows: 1

   * - Neighbour
     - On x_p (fF)
     - On x_n (fF)
   * - vss
     - 9.46
     - 8.92
   * - own drain
     - 4.96
     - 4.90
   * - other drain
     - 1.37
     - 1.35
   * - other internal node
     - 3.03
     - 3.03
   * - opposite gate
     - 2.68
     - 2.69
   * - own gate
     - 1.20
     - 0.58
   * - vcas
     - 1.16
     - 1.82
   * - total
     - 23.87
     - 23.29

The sides differ by 0.58 fF and each gate couples 2.7 fF to the opposite node, both within the
plan, but the totals miss the 20 fF budget. Magic extractions of copies with the strips or the quad
cut off the straps (the sign-off tool's extraction commands, extracted layout) put about 9 fF of
each node on the strips and their via stacks, mostly fringe from the neighbouring source and drain
columns onto the strip diffusion, and about 6 fF on the Cn quad, which the earlier drawings carried
too. The rest is on the straps. Trial extractions with ``signoff extract`` found nothing much
cheaper. Narrower straps (0.2 um) and column metal (0.3 um) reached 22.6 and 22.1 fF, and a first
version that dropped each strip below the row to two straps under it, with the gate stubs crossing
them, gave 27.8 and 27.5 fF.

The stack also puts the drain column one strip and one cascode gate away from each M1 gate. The
extraction gives 1.95 fF from gate_p to drain_p and 1.81 fF from gate_n to drain_n. The core bench
at each corner (``signoff sim signoff/driver_core.toml core --samples 0``, extracted layout) read
Cn_eff/Cgd_eff as 0.601 at tt, 0.811 at ss_cold, 0.774 at ss_hot and 0.426 at ff_cold, against
0.752, 0.920, 0.911 and 0.616 for the two-row drawing, so the neutralization row fails at ff_cold.
The drain moves in phase with its own x, so the bench reads that coupling as part of Cgd_eff. With
only those two capacitors deleted from the extracted netlist, the same bench gave 0.798 at tt.
Distance does not cure it. In the first version, strips of 0.5, 0.8 and 1.2 um gave 1.64, 1.35 and
1.11 fF from gate_p to drain_p (``signoff extract``, extracted layout), while the node totals rose
to 31.5, 36.4 and 41.7 fF.

The whole circuit kept its rows with this core. The sp bench at each of the two corners
(``signoff sim signoff/cacao_drive.toml sp --samples 0``, extracted core) gave a gain of
18.80 dB, S12 of -58.07 dB and a least mu of 1.028 at tt, and 21.31 dB, -59.36 dB and 1.033 at
ff_cold. The layout script was returned to the two-row drawing, and the budget stays open in the
pending list.

Fourth wiring attempt
---------------------

The core was redrawn for the self-biased cascode, with a diffusion island for every unit, the
two gate tracks and the two cascode gate tracks swapped at the row centre, and the feed resistors
and hold capacitors left of the transistors. The first redraw kept two rows, with M1 and M3 in
units of four fingers on one column grid, so that each x column of the pair runs straight into
the one above it. It passed DRC, LVS and the neutralization row (``signoff run
signoff/driver_core.toml``, Cn_eff/Cgd_eff of 0.753, 0.920, 0.911 and 0.617 at tt, ss_cold,
ss_hot and ff_cold), but its extraction (``signoff extract``, extracted layout) put 74.5 and
74.0 fF on x_p and x_n. Magic's fringe from the metal and li of every contact column onto the
diffusion of its neighbours sets that figure, about 1 fF for each finger edge that faces x, so
narrower x column metal (0.26 um) took it only to 71.6 and 71.1 fF.

The drawing that stayed is a single row, in which M1 and M3 share a 0.3 um x strip (vss, M1, x,
M3, drain, M3, x, M1, vss, twice a unit, ABBA with dummy islands). Each strip has one contact to
its met2 strap. The figures below come from Magic with the sign-off tool's extraction commands
on copies of the script (extracted layout), the last one from ``signoff extract``:

=====================================================================  ==========  ==========
Step                                                                    x_p (fF)    x_n (fF)
=====================================================================  ==========  ==========
straps 0.3 um wide and 1.5 um apart across the middle of the row           26.99       26.02
straps at the row edges, column metal stopping short of them               26.22       25.25
islands 0.35 um apart, x tracks in the Cn quad 0.3 um wide                 25.33       24.40
straps 0.26 um wide and 1.0 um from the diffusion edges                    24.23       23.42
=====================================================================  ==========  ==========

Of the last figure, about 10.4 fF goes to vss, 4.2 fF to the node's own drain, 1.0 fF to the
other drain, 2.6 fF to the other x, 3.3 to 3.7 fF to the opposite gate and 0.6 to 0.8 fF to its
own gate. A copy with the Cn quad cut away gave 21.1 and 20.0 fF, so the quad carries about 5 fF
and the strips and the straps, which run the whole 98 um of the row, carry the rest. Moving the
straps further in gave less each time (23.8 and 23.0 fF at 1.6 um), while the source columns lose
more of their metal. Source and drain columns of 0.6 um, or their metal narrowed to 0.3 um, each
took about 0.45 fF off at the cost of current density in the column metal. The budget stays open
in the pending list.

Unlike the third attempt, this row keeps Cn_eff/Cgd_eff in the window with the Cn units
unchanged: 0.708, 0.884, 0.864 and 0.578 at tt, ss_cold, ss_hot and ff_cold (``signoff run
signoff/driver_core.toml``, extracted layout). The straps near the gate bars add coupling from
each gate to the opposite x (3.3 and 3.7 fF, inside the 5 fF of the plan), and the gate couples
1.6 fF to its own drain against 1.95 fF before. The sp bench of the whole circuit
(``signoff sim signoff/cacao_drive.toml sp --samples 0``, extracted core) gave a gain of
14.13 dB, S12 of -57.80 dB and a least mu of 1.068 at tt, against 13.78 dB and -55.69 dB with the
two-row redraw, and 15.08 dB, -56.44 dB and 1.068 at ff_cold.

PAE attempts
------------

The stretch row asks for a PAE of at least 8 % at 3 dBm output at tt. The circuit as first signed
off gave 6.86 % there with 28.8 mW of supply power. At this back-off the class-A pair sets the
PAE through its DC power, and it draws most of the 15.2 mA that the IP takes at tt. Both attempts
cut the pair's current at the replica source xmpdrv and raise the differential load at the
drains, so that the pair reaches 3 dBm with less current swing while OP1dB at 1.62 V holds. The
balun is left as it is, because its common-gate current sets the input match and must carry the
input current at the 1 dB point.

Every figure in this section comes from runs with driver_core extracted from its layout and the
other blocks as schematics. Unless it is said to come from a run by hand in ngspice, it was made by

::

    signoff sim signoff/cacao_drive.toml BENCH --corner CORNER --samples 0

with BENCH and CORNER as given in the tables. The mu row with k = 0.5 is the second run of the
same sp command. The mismatch figure comes from
``signoff sim signoff/cacao_drive.toml sp --corner ss_cold --samples 100 -j 2``. The circuit
before the attempts gave 6.86 % and 28.8 mW in the p1db run at tt.

Attempt 1, 4.0 mA a side into 471 ohm (failed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

xmpdrv was cut from 229 to 170 uA, which sets 4.0 mA in each side of the pair. The primary was
raised from 23.7 to 28 nH and its MIM cut from 81 to 17.5 fF, which tunes the drains to
471 ohm at tt in an AC run by hand.

=========================================  =====  =======  ======  =======
Figure (bench)                             tt     ss_cold  ss_hot  ff_cold
=========================================  =====  =======  ======  =======
PAE at 3 dBm output, % (p1db)              8.12   9.71     9.29    7.14
Supply power up to 3 dBm, mW (p1db)        24.2   20.4     21.1    27.8
OP1dB, dBm (p1db)                          5.63   5.47     5.40    5.35
Gain at 2.44 GHz, dB (sp)                  18.4   19.7     17.5    20.7
S11, worst over 2.40 to 2.48 GHz, dB (sp)  -24.8  -26.8    -19.4   -18.1
mu, least from 0.1 to 10 GHz (sp)          1.028  1.022    1.024   1.030
mu with k = 0.5 (sp)                       1.038  1.032    1.035   1.036
Model gain error, dB (model)               0.052  none     0.026   0.108
=========================================  =====  =======  ======  =======

The mismatch run gave 100 of 100 stable samples at ss_cold, and the core, tran and startup rows
held at all four corners. The model bench refused its fit at ss_cold, because the core's output
sweep was already 0.055 dB compressed at its second level (-24 dB re 1 V), against the 0.05 dB
that the bench allows for a small-signal reference. The model_gain row was therefore not
measured there, and the attempt failed.

The compression came from the larger primary and not from the lower current. The bench's output
sweep, run by hand in ngspice at ss_cold on the extracted core, gave 0.055 dB at the second level
with Lp = 28 nH at 170, 200 and 215 uA alike, 0.050 dB with 26 nH, and 0.013 dB with 23.7 nH at
170 uA. An AC run by hand of the whole circuit at ss_cold puts the drains' common-mode resonance
at 4.97 GHz with the primary of attempt 2 (23.7 nH) and at 4.55 GHz with that of attempt 1
(28 nH), on either side of the second harmonic.

Attempt 2, 3.8 mA a side into 455 ohm (kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

xmpdrv was cut to 160 uA, which sets 3.8 mA in each side of the pair. The primary stays at
23.7 nH, and the load is raised instead on the secondary side. Ls falls from 3.5 to 3 nH with
the same 0.98 pF secondary MIM, and the primary MIM falls from 81 to 35 fF, which tunes the drains
to 455 ohm at tt, against 383 - j85 ohm before (AC runs by hand). The bench's output sweep, run by
hand, then read 0.009 to 0.024 dB at its second level at the four corners, against 0.019 to
0.031 dB before the attempts.

=========================================  =====  =======  ======  =======
Figure (bench)                             tt     ss_cold  ss_hot  ff_cold
=========================================  =====  =======  ======  =======
PAE at 3 dBm output, % (p1db)              8.36   9.95     9.53    7.33
Supply power up to 3 dBm, mW (p1db)        23.5   19.8     20.5    27.0
OP1dB, dBm (p1db)                          6.18   5.15     4.80    6.97
Detector at 3 dBm output, mV (p1db)        117    141      114     123
Gain at 2.44 GHz, dB (sp)                  17.8   19.2     17.0    20.1
S12 at 2.44 GHz, dB (sp)                   -60.7  -58.4    -59.1   -63.1
S11, worst over 2.40 to 2.48 GHz, dB (sp)  -24.7  -26.7    -19.3   -18.1
mu, least from 0.1 to 10 GHz (sp)          1.035  1.027    1.029   1.040
mu with k = 0.5 (sp)                       1.044  1.037    1.039   1.045
Gain at -20 dBm input, dB (tran)           17.7   19.1     16.9    20.0
Cn_eff/Cgd_eff (core)                      0.752  0.920    0.911   0.616
Supply settling after pd, ns (startup)     144    169      165     122
Model gain error, dB (model)               0.060  0.222    0.130   0.005
=========================================  =====  =======  ======  =======

The detector reading rose with every level at all four corners. The startup runs read no line
above -226 dBV on the drain common mode and none above -230 dBm at rf_out. The mismatch run gave
100 of 100 stable samples at ss_cold, with gain of 18.3 dB or more and mu of 1.025 or more. Every
binding row holds at the corners run and the PAE is above 8 % at tt, so this attempt is kept and
no third was made.

The lower current has costs that no row sees. In the tran runs the second harmonic at -20 dBm
input rose to -40.3 dBc at tt and -38.7 dBc at ss_cold, against -43.9 and -43.4 dBc in the
cacao-drive datasheet (section Large-signal response). The internal node x rose to 0.39 V at tt
and 0.47 V at ss_hot, against 0.36 and 0.44 V in the same datasheet (section Operating point),
because vcas is unchanged while M3 carries less current. The cascode's Vds at 3 dBm output
reached 2.24 V at ff_cold (p1db).

Gain outside the band
---------------------

With resistive balun loads only the transformer limited the band, and the gain stayed above 0 dB
from 0.36 to 0.43 GHz up to 6.1 to 7.9 GHz over the corners. The same wide band let the package
loop through the grounds reach mu 0.936 at ff_cold near 3.1 GHz when k = 0.5 and 1 nH RF ground
wires came together, where S12 rose to -35 dB and S22 was -1.5 dB. Each balun output is now a
tank: the 130 ohm load in parallel with a MIM and a lumped coil (Q = 10), loaded Q near 3 to 4.
The gain falls below 0 dB under 1 GHz and above 6 GHz at every corner, and the combined package
case is stable. The sp bench (``signoff sim signoff/cacao_drive.toml sp --samples 0``, extracted
core) gave these figures while the tank was tuned, with its MIM and coil on vdd and the driver pair
at the 4.0 mA and 28 nH primary of the first PAE attempt:

.. list-table::
   :header-rows: 1

   * - Tank
     - Gain at 2.44 GHz (dB)
     - Gain above 0 dB (GHz)
   * - 2.5 nH, 0.8 pF MIM
     - 15.8 to 18.2
     - 1.09 to 1.26 up to 5.44 to 6.88
   * - 1.8 nH, 1.9 pF MIM
     - 16.1 to 19.1
     - 1.20 to 1.34 up to 4.45 to 6.03
   * - 1.6 nH, 2.3 pF MIM
     - 15.3 to 19.0
     - 1.24 to 1.38 up to 4.15 to 5.82

The first tank was centred near 2.9 GHz and let ff_cold through to 6.9 GHz. The 1.6 nH tank met
the band at every corner, but its coil carried the devices' DC, which raised their drain voltage
by the 0.26 V of the resistor drop. The supply power at tt rose by 0.67 mW and PAE at tt fell
from 8.12 to 7.85 % (p1db bench, tt). A 10 pF MIM now blocks the coil's DC, and the coil grew to
2 nH to keep the tank tuned, so the balun keeps the operating point that its replicas were set
for.

The first tanks were written inside the balun subcircuit with the coil model of the lumped
passives, and the sign-off tool refused the balun, because a cell's schematic must hold every
subcircuit it uses. The tank coils now sit in the top level beside the input coil, on two new
balun pins, tank_p and tank_n.

Common-mode loop through the supply bond
----------------------------------------

The tanks first returned their MIMs and coils to vdd. ``make cmloop`` (extracted core) then gave a
largest common-mode loop gain of 9.0, 9.3 and 9.7 dB near 1 GHz at tt, ss_cold and ff_cold, and
gain margins of only 5.6, 3.9 and 3.5 dB, because the tanks' RF current joined the loop that the
1 nH supply bond closes with the 20 pF supply decoupling. With the MIMs and coils returned to
vss_in, the ground of the balun, the cmloop bench at ff_cold (``signoff sim
signoff/cacao_drive.toml cmloop --corner ff_cold --samples 0``) gave a loop that never rises above
-14.0 dB, with 16.0 dB of gain margin. The tanks' current in vss_in raises S12 at ff_cold from
-63.7 to -57.3 dB (sp bench), still far inside the specification.

Rapp fit of the 3.8 mA core
---------------------------

At 3.8 mA a side the core's gain stays flat to within 0.15 dB up to 0.19 V of differential gate
drive, falls steeply through its 1 dB point and then keeps rising in output well into
compression. No single Rapp curve follows both the knee and the tail. Fitted over every level of
the output sweep, as first built, the model over-predicted the compression at the 3 dBm drive,
and the model bench of the signoff run read gain_error_db as 0.27, 0.47, 0.27 and 0.13 dB at tt,
ss_cold, ss_hot and ff_cold, with the model's output 1 dB point 0.48 dB below, 0.33 dB below,
0.09 dB above and 0.81 dB below the p1db bench's. Refitted offline on the same stored sweeps over
the levels within 3 dB of compression only, the errors at the 3 dBm drive fell to 0.02 to 0.12 dB
and the 1 dB points moved to within 0.2 to 0.7 dB, all above the transistors'. The fits now take
the levels within 3 dB of compression, and the signoff run then read gain_error_db as 0.03, 0.17,
0.14 and 0.07 dB. The model still answers over the whole sweep, and the RMS fit errors that the
bench prints cover every level, so they show the misfit of the tail.

Supply current in power-down under drive
----------------------------------------

The bias pulls every gate line to vss in power-down, but a driven input still turned the balun on.
With pd high and +5 dBm available at rf_in, the input pulled the common-gate source below vss_in
and lifted the common-source gate through its coupling MIM, so current flowed from vdd through the
balun's loads. The pddrive bench at tt (schematic, on the package) read 2008 uA with the loads tied
to vdd. A pfet header (300 um, gate on pd) now opens the loads' path to vdd in power-down, and the
same bench reads 0.008 to 0.75 uA over the four corners. With pd low the header costs 0.06 dB of
gain and 0.06 mA of supply current (sp bench, tt, ff_cold and ss_hot, schematic).

Cascodes beyond the rated range
-------------------------------

The drawn core of the first full sign-off put 2.17, 2.17, 1.99 and 2.36 V across M3 at 3 dBm
output (tt, ss_cold, ss_hot, ff_cold), above the 1.95 V to which the kit's nfet_01v8 model holds.
The p1db bench now prints stress_v, the largest voltage across two terminals of any device that
carries RF from idle up to 3 dBm output, and the rows stress and stress_ff hold it. Every try
below ran the p1db bench on the schematic (``signoff sim signoff/cacao_drive.toml p1db --corner
CORNER --samples 0 --schematic --out build/run/FOLDER``), and x is the idle level of the
internal node at tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Try (folder)
     - x (V)
     - stress_v (V)
     - OP1dB (dBm)
     - PAE at tt (%)
   * - Gates fed through 4.4 kohm and held by 0.35 pF, vcas from the pfet source and diode
       (base_p1db_tt)
     - 0.39 at tt
     - 1.87 at tt (Vds of M3)
     - 3.41 at tt
     - 7.83
   * - vcas from a divider at 0.79 of vdd, 0.35 pF holds (div1_p1db)
     - 0.57, 0.37, 0.42, 0.73
     - 1.74 and 1.68 at ss_cold and ss_hot
     - 3.88 and 3.50 at ss_cold and ss_hot
     -
   * - Divider at 0.81 of vdd, 0.7 pF holds (v2_p1db)
     - 0.60, 0.40, 0.45, 0.76
     - 1.72, 1.78, 1.71, 1.82
     - 5.75 and 5.10 at ss_cold and ss_hot
     - 7.94
   * - Divider at 0.82 of vdd, 1.0 pF holds behind 3.4 kohm (v3_p1db)
     - 0.62 and 0.42 at tt and ss_cold
     - 1.72 and 1.78 at tt and ss_cold
     - 6.21 at ss_cold
     - 8.00
   * - Divider at 0.82 of vdd, 1.4 pF holds behind 2.0 kohm, kept (v4_p1db)
     - 0.63, 0.42, 0.47, 0.79
     - 1.74, 1.80, 1.72, 1.82
     - 6.35 and 5.74 at ss_cold and ss_hot
     - 8.03
   * - A diode at the foot of the divider, vcas = Vd + 0.58 (vdd - Vd) (d1_p1db, on a copy)
     - 0.55 and 0.68 at tt and ff_cold
     - 1.82 and 1.86 at tt and ff_cold
     - 7.18 at tt
     - 8.02

With the plan's trial holds of 0.35 pF the gate followed 0.14 of its drain, and at the current
peak x fell with it, to 0.16 V at ss_cold near the 1 dB point, which put M1 in triode and cost
about 2 dB of OP1dB at ss. A larger hold follows less (0.04 to 0.05 of the drain at 1.4 pF), and
the stress is then held by the level of x itself. The divider puts vcas at 0.82 of vdd, so x is
highest at ff_cold, where the drains swing highest, and lowest at 1.62 V, where M1 needs the
headroom. The kept design leaves at least 0.15 V to the bound at every corner. The largest stress
is Vds of M3 at tt, ss_cold and ss_hot and Vds of the balun's common-source device (xmcs) at
ff_cold, where M3 reaches 1.73 V.

The replica follows x less well at ff_cold, because x (0.79 V) lies above vb_drv (0.77 V). xmr3
then has 0.08 V across it, in triode, and xrep sits 0.10 V below x, so the pair carries 4.03 mA a
side at ff_cold against 3.92 mA with the pfet source and diode (operating point of the whole
circuit on the package). At tt it carries 3.81 mA, as before. The diode at the foot of the
divider took x at ff_cold down to 0.68 V and the pair to 3.99 mA, but cost 0.08 V of stress at tt
and 0.04 V at ff_cold, so it was not kept. The drawn core adds wiring that the schematic lacks,
so the stress rows must be judged again on the extracted core.

The cascode gates are no longer AC grounds, so the common-mode loop was run again on the
schematic (``signoff sim signoff/cacao_drive.toml cmloop --corner CORNER --samples 0
--schematic``, folders v4_cmloop_CORNER). Its largest loop gain is -15.7, -14.9 and
-13.2 dB at tt, ss_cold and ff_cold, with 15.5 dB or more of gain margin, against -15.8, -15.0
and -14.0 dB with the fixed cascode gate (extracted core). The least drain common-mode
resistance at ff_cold is -2.7 ohm at 2.48 GHz.

Model in compression
--------------------

The model_gain row compares the model with the transistors at the 3 dBm drive only, where the
model is a fraction of a dB into compression, so it could not tell a right compression model from
a wrong one. The model bench now also runs the whole circuit at the model's input 1 dB point and
at the peak drive of its 16QAM signal, and project rows hold the compression and AM-PM errors
there.

The core's sweep was driven through 100 ohm a side, and the model compressed 0.2 to 0.45 dB less
than the whole circuit between 1 and 4 dB of compression. The core now takes its drive from the
balun in one chain sweep on the bench ground, and the compressions are held as tables over its
levels. The model bench runs on the schematic with the self-biased cascode core (build/run/final_*,
``--schematic``) still show the model compressing 0.27 to 0.32 dB less than the transistors at the
16QAM peak, within the 0.5 dB row. The record is not the cause: the chain at tt and -3 dBm read
3.98 dB of compression with 33.5 ns at a 5 ps step and 3.95 dB with 43.5 ns at 2 ps. The package
is: the same chain placed on the package fixture read 4.30 dB, and the whole circuit 4.28 dB
(trial decks outside the bench, tt). The chain then stayed on the bench ground like every block
bench, and the section on the chain on the package below records why it moved.

The chain first stepped by 1 dB from -20 dBm. At ss_cold its compression crossed 0.1 dB at
-19 dBm, one level above the first 1 dB step, so a core that compresses a little earlier would
have been refused by the knee rule. The sweep now steps by 1 dB from -26 dBm, where no corner is
compressed by more than 0.02 dB.

The fitted Rapp and Saleh terms came closer to the transistors than the tables at some drives
(for example 0.22 against 0.27 dB at the tt peak), because there their misfit of the sweep
offsets the package's share by chance. At other drives it adds to it (0.40 against 0.32 dB at the
ss_hot peak). Their AM-PM misfit reaches 3.9 degrees RMS at ff_cold, and the previous core's Rapp
fit, first taken over every level, read gain errors of up to 0.47 dB, so the model uses the tables
and reports the fits beside them.

Drawn core over the stress bound
--------------------------------

With vcas at 0.82 of vdd, the schematic core met the stress bound with 0.15 V to spare at every
corner, but the first run of the merged, extracted core (``signoff sim signoff/cacao_drive.toml sp
core tran startup pddrive p1db --corner tt,ss_cold,ss_hot,ff_cold --samples 0``, extracted
layout) gave 1.850, 1.966, 1.889 and 1.796 V (tt, ss_cold, ss_hot, ff_cold), all across M3. The
drawn wiring on x and the drains (24 and 63 fF a side) lets the drain pull further from x at the
peak than on the schematic. The divider's top leg was shortened from 36 to 28 um, which puts vcas
at 0.85 of vdd and x about 50 mV higher. The same benches then gave 1.795, 1.923, 1.844 and
1.774 V, with OP1dB at 5.69 and 5.26 dBm at ss_cold and ss_hot and PAE at tt of 8.17 %.

Characterisation of the self-biased core
----------------------------------------

The VSWR bench had never completed a run. Its load parameters used ``pi``, which the parameter
parser does not know in the compatibility mode that the sign-off header selects, so ngspice
stopped on the netlist at every phase and corner (``make vswr``, run folder build/charac/vswr).
The bench now spells out the constant, and the same target ran to its end.

The core keeps the stress bound into 50 ohm up to 3 dBm, but not into every 2:1 load at the same
drive. At tt, Vds of M3 reached 1.995 V into 100 ohm and Vds of M4 1.966 V at 45 degrees, against
the bound of 1.95 V (``make vswr``, extracted core). At ff_cold the largest was 1.969 V against
1.98 V. No row holds the mismatched load, but the divider was changed for it, as the last
paragraph of this section records.

The crossings script titled its table "on the schematic", although every case simulates the
extracted driver_core, as the netlists in each case's run folder show (``make crossings``, run
folder build/charac/crossings). The title now says that driver_core is extracted. The worth,
cmloop, noise, offset and overdrive benches ran on the self-biased core without change.

With vcas at 0.85 of vdd, ``make vswr`` (extracted core, 3 dBm into 50 ohm, then a 2:1 load at
eight phases) put 1.995 V across M3 into 100 ohm and 1.966 V across M4 at 45 degrees at tt. The top
leg was shortened again, to 21.5 um, for vcas at 0.88 of vdd. The p1db bench at the four corners
(``signoff sim signoff/cacao_drive.toml p1db tran --corner tt,ss_cold,ss_hot,ff_cold --samples
0``, extracted core) then gave a stress of 1.745, 1.883, 1.801 and 1.772 V, OP1dB of 5.60 and
5.16 dBm at ss_cold and ss_hot and PAE at tt of 8.16 %, and the vswr bench at tt gave at most
1.945 V, into 100 ohm.

Bench and fault slips of the stress work
----------------------------------------

The noise bench first wrote its raw file right after the .noise run, and ngspice stopped with "no
writable vector found", because the current plot after a noise analysis is the totals plot. The
deck now selects the density plots (noise1 and noise3) before each write. The first whole run
with vcas at 0.88 of vdd failed its cascode_bias fault, because a later edit of the xmpcas reason
changed a context line of the patch, which then no longer applied. The patch was written again
from the final bias block, applied to a copy and checked with the sp bench at the four corners
(gain -50 to -54 dB, caught), and the signoff run of .ci/run caught it.

Model chain on the package
--------------------------

The chain sweep ran balun and core on the bench ground, while the whole circuit runs on the
package, and the supply and ground wires add to the core's compression and AM-PM (R52). The
model's errors in the signoff run of the previous revision (extracted core) were 0.31, 0.28, 0.23
and 0.25 dB of compression at its input 1 dB point and 0.41, 0.42, 0.35 and 0.40 dB at the 16QAM
peak (tt, ss_cold, ss_hot, ff_cold), and 2.48, 1.83, 1.77 and 2.59 degrees and 1.69, 0.76, 0.44
and 2.90 degrees of AM-PM. The composed package is linear, so a chain swept on the bench ground
could not carry that share. The chain now runs on the package of the bench fixture. Its tables are
still normalized to its own lowest level, so they hold only the change of gain and phase with
drive, and the linear package enters once, through the composition. The project rows were
tightened to 0.25 dB and 1.5 degrees before the runs below, from the measured parts of the error
budget (the model follows the chain within 0.06 to 0.13 degrees, and a chain on the fixture
followed the whole circuit within 0.05 degrees).

The first chain on the package instantiated the top level itself, with the gates probed as
xdut.gate_p and xdut.gate_n. It met every model row (``signoff sim signoff/cacao_drive.toml model
--corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2``, run folder build/model/attempt1, extracted
core), but it shared every wiring slip of the top level with the whole circuit. With the planted
fault bias_lines_swapped applied to a copy (run folder build/model/fault_bias_lines_swapped), the
chain's small signal lay 39.6, 36.5, 35.2 and 45.7 dB below the composed networks', the chain
never compressed by 0.1 dB, and the bench stopped at the knee rule at every corner before it
printed gain_error_db. The row model_gain failed only because the bench was void. The chain now
wires the blocks as the port decks do, on the fixture, so the model stays a model of the blocks and
gain_error_db reads a slip of the top level. The tests compare the instance lines of the chain and
port decks with those of the top level, so a change of the top level fails them until the decks
follow it.

The chain wired from the blocks (run folder build/model/final, same command, extracted core) gave
these errors, with the chain's small signal within 0.021 dB and 0.31 degrees of the composed
networks at every corner:

=======================================  ======  =======  ======  =======
Figure (model less transistors)          tt      ss_cold  ss_hot  ff_cold
=======================================  ======  =======  ======  =======
Gain at the 3 dBm drive (dB)             0.033   0.017    0.039   0.003
Compression at the 1 dB point (dB)       0.035   0.056    0.055   0.019
Compression at the 16QAM peak (dB)       0.072   0.089    0.113   0.032
AM-PM at the 1 dB point (degrees)        0.011   0.075    0.075   0.061
AM-PM at the 16QAM peak (degrees)        0.054   0.183    0.305   0.046
=======================================  ======  =======  ======  =======

With bias_lines_swapped applied to a copy of this revision (``git apply --check`` passed, run
folder build/model/fault_final, same command), the model was unchanged and the whole circuit fell
to a gain of -24.5 dB at tt, so gain_error_db read 39.5, 36.1, 34.7 and 45.4 dB and the model_gain
row failed at every corner on its figure.

The model now compresses 0.02 to 0.11 dB more than the transistors, where it compressed 0.23 to
0.42 dB less. Its 16QAM ACPR (-35.0, -33.8, -33.2 and -36.3 dBc) lies within 0.3 dB of the
figure moved onto the whole circuit, where the previous revision's lay 2.5 to 3.5 dB better than
it. The model's input 1 dB point (-7.84, -9.19, -7.38 and -10.74 dBm) lies 0.04 to 0.08 dB below
the p1db bench's (-7.78, -9.11, -7.32 and -10.71 dBm, ``signoff sim signoff/cacao_drive.toml p1db
--corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2``, run folder build/model/p1db, extracted
core), where it lay 0.6 to 0.7 dB above. The package costs no simulation time. Three levels of the chain took 27.1 s on the bench ground
and 27.3 s on the package (trial decks outside the bench, tt, extracted core, run folder
build/model/timing). In the runs above the sweep of 32 levels took about 266 s a corner, and the
whole bench about 335 s a corner on one thread, with a second thread during the whole-circuit
runs. That is above the 180 s that the plan budgets for the bench.

Reference, replica and cascode level rework
-------------------------------------------

Figures in this section come from the extracted driver_core with the balun, bias and detector as
schematics, on the 1 nH package with k = 0.3. Unless a trial deck or another run is named, they
come from ``signoff sim signoff/cacao_drive.toml sp tran startup pddrive pair p1db --corner
tt,ss_cold,ff_cold,ss_hot --samples 0 -j 1`` (run folder build/replica/final4). Trial decks ran
from build/replica/trial through a configuration that includes signoff/cacao_drive.toml, with the
bias copied by sed so that the replica's pfet source scales with ``replica_scale`` (1 for full
current, 0.0625 for 1/16) and the transconductor's input can be broken.

Reference in power-down (R50). The first series switch was an nfet alone. With the reference diode
near 0.9 V its threshold rose with body effect, it dropped 0.48 V at tt, and at ss_cold the pin
reached the source's compliance and the reference collapsed to 26 uA in the replica (operating
point of the bias block alone). The switch is now a pfet (20 um) beside the nfet. With pd high the
pin rises to within 4 mV of the supply (1.617 V at ss_cold, 1.796 V at tt, 1.976 V at ff_cold),
the source delivers 1.6 to 2.0 uA, all of it into the pin's 1 Mohm, and the IP's pin draws 3 nA at
most (trial deck pdref.sp, tran with pd high). pd_off is 1.62 to 1.98 uA and pd_drive 1.65 to 2.53
uA at the four corners, both now counting the reference. The model's block benches keep their
ideal reference from ground, which is correct with pd low.

Replica drain level (R48, R55). A drain level of 0.75 of vdd left the transconductor's output
device in triode at ff_cold and 1/16 of full current (Vds 0.03 V against a Vdsat of 0.11 V), so
the level is 0.68 of vdd. With the drain there instead of at vb_drv, the pfet source gave 145 uA
instead of 160 uA at tt, and it was widened from 40 x 160/50 to 40 x 176/50 um. The new pair bench
then gives each side of the pair 3.92, 3.70, 3.91 and 3.95 mA against replica currents of 159.9,
152.1, 161.1 and 157.7 uA (tt, ss_cold, ss_hot, ff_cold), ratios of 1.022, 1.013, 1.010 and 1.043,
against 1.15 at ff_cold in the review (operating point, schematic core). At 1/16 of full current
(trial deck pairtrial.sp) the ratios are 1.033, 1.023, 1.018 and 1.053, so ff_cold is 0.3 % beyond
the 5 % that the tracking row holds at full current. At ff_cold x sits 46 mV (full current) and 52
mV (1/16) above the replica's source, which is where the remaining error shows.

Replica loop compensation. The loop is the transconductor's current into a series resistor and
capacitor at vb_drv, and the replica's current into its own drain, so it has two integrators and a
zero. The built network is about 1.2 kohm with 15 pF, behind a transconductance near 120 uS (11
kohm of degeneration). The loop-gain trial (loopgain.sp, broken at the transconductor's input with
1 GH and 1 F) gives a phase margin of 75 to 79 degrees at full current (crossing 106 to 179 MHz)
and 60 to 62 degrees at 1/16 (crossing 29 to 44 MHz) at the four corners. Four levers did not
serve. A 1 pF capacitor at the replica drain with a 6 kohm zero left 23 to 30 degrees at 1/16. A
2.5 pF zero capacitor settled no faster than 5 pF. The first network (3.7 kohm with 5 pF, 40 kohm
of degeneration) had 51 to 91 degrees, but a supply step lifted vb_drv by 88 mV through it (see
the supply step below). A 2 pF capacitor from the replica drain to vb_drv, which makes the replica
a diode at high frequency, cut that lift to 30 mV but moved the loop's crossing to 2 to 3 MHz, and
a code step then took 167 to 249 ns.

Start-up trap. While the replica is starved its drain rises to vdd. The input pair's drain on the
mirror side sits at vdd less the pfet mirror's 1.18 V (ss_cold), below the input's source, so the
pair cannot steer its tail and vb_drv crept up at 0.36 mV/ns. The startup bench gave settle_ns of
829 ns at tt and 1100 ns at ss_hot, never settled (run folder build/replica/final1). A 2 pF
capacitor from pd_b to the zero capacitor, which lifted vb_drv to about 0.29 of vdd as pd fell,
still left 955 ns at ss_cold (run folder build/replica/su6), where the pair turned on inside the
quiet window (cm_dbv of -55.4 dBV against -60 dBV), and it later coupled a supply step into vb_drv
(0.14 V on the driver gates for 50 ns, supplystep bench at tt), so it was removed. A short-channel
mirror (80 um by 0.15 um, threshold 0.86 V at ss_cold) started in 98 to 308 ns, but its output
conductance left the replica drain at 0.70 V instead of 1.34 V at ff_cold and 1/16, with 18.5
degrees of margin, so it was dropped too. The fix is an nfet follower from the replica drain to
vb_drv that conducts only while the replica is starved (0.2 uA at most in operation, at ff_cold
and 1/16). It first drew 21 to 106 uA in power-down, because the floating replica drain kept it
on, so the replica drain is now pulled to vss with pd high. The startup bench gives settle_ns of
167, 499, 316 and 91 ns (tt, ss_cold, ss_hot, ff_cold), with quiet_dbm at -213 dBm or less and
cm_dbv at -145 dBV or less.

Code step at the lowest codes (R56). A current step of the replica's source from 1/16 to 1/8 of
full current and back (trial deck codestep.sp, an ideal 9.5 uA step beside the scaled source with
1 ns edges, whole circuit without drive) settles the pair current within 0.1 dB in 28, 58, 39 and
18 ns upwards and 38, 38, 46 and 30 ns downwards (tt, ss_cold, ss_hot, ff_cold). vb_drv itself
settles within 1 % of its step in 26, 53, 35 and 19 ns up and 34, 33, 40 and 27 ns down. With the
first compensation (80 kohm of degeneration, 7.5 uA tails, 3.7 kohm with 5 pF) the same steps took
58 to 178 ns.

Supply step (R57). The divider's top leg now carries 20 pF across it, so the divider is
compensated for the cascode gate holds, and the 5 pF from vcas to vss is gone. The supply step
bench (``make supplystep``, the bench supply from 1.62 to 1.98 V and back in 10 ns at each
corner's drive for 3 dBm at its own supply, -12.05, -12.82, -10.53 and -14.01 dBm at tt, ss_cold,
ss_hot and ff_cold, run folder build/charac/supplystep) puts vcas within 10 mV of its final value
(per-cycle average) 4.5 to 7.0 ns after the end of the rise and 2.0 to 4.5 ns after the fall, and
x within 10 mV in 17 to 23 ns and 27 to 58 ns. The stress bound still fails through the step at
every corner: 2.190, 2.471, 2.336 and 2.137 V (tt, ss_cold, ss_hot, ff_cold), Vds of M4 at the end
of the rise, against 1.98 V. From the start of the fall on, the largest is 2.039 V at ss_cold and
1.950 V at ss_hot. The cause is now the driver gates rather than vcas. The balun's outputs sit a
fixed drop below vdd, so the step reaches both gates through their 1.4 pF coupling capacitors, and
the gates settle back through their 2 kohm feeds onto vb_drv. Without drive at tt the gates rose
by 0.10 V and vb_drv by 38 mV (stepnodes.sp), and the pair current rose with them until the loop
pulled vb_drv back. With the first loop network (3.7 kohm with 5 pF) vb_drv rose by 88 mV and the
gates by 0.13 V, and the stress at tt was 2.345 V. A 2 pF capacitor from the pfet mirror's gate
line to vdd changed nothing (2.354 V at tt). A gate common mode that holds through a supply step
needs a change where the step enters, in the balun's loads or its coupling to the gates, and is
open.

Cost at tt. The reference is now drawn from the supply (0.09 mW at tt) and the transconductor and
the replica level take 37 uA more, so PAE at tt is 8.02 % against 8.16 % before. The same run
gives OP1dB of 5.71 and 5.31 dBm at ss_cold and ss_hot, a stress of 1.743, 1.862, 1.780 and 1.775
V (tt, ss_cold, ss_hot, ff_cold) and mu of at least 1.057.

Stability with a stiff supply
-----------------------------

With the transformer's tap tied to the vdd pin, the IP held mu only on the plan's 1 nH supply bond
(R51). The sp bench with the bond at 1 pH (``signoff sim signoff/cacao_drive.toml sp --corner
tt,ss_cold,ss_hot,ff_cold --samples 0 --at package_lvdd=1p,1n --at package_k=0,0.3,0.5``, extracted
core) gave these least values of mu from 0.1 to 10 GHz:

=====================  =====  =======  ======  =======
Supply bond, coupling  tt     ss_cold  ss_hot  ff_cold
=====================  =====  =======  ======  =======
1 pH, k = 0            -1.99  -2.11    -2.08   -1.92
1 pH, k = 0.3          1.047  0.958    1.039   0.917
1 pH, k = 0.5          0.452  0.367    0.566   0.139
1 nH, k = 0 to 0.5     1.038  1.028    1.028   1.053
=====================  =====  =======  ======  =======

Two loops fail. The bias block's 20 pF from vdd to vss and the 0.2 nH vss bond form a series loop
through a stiff supply that resonates at 2.5 GHz. The output current in the vss_out wire drives that
loop through the coupling, and its current couples into vss_in, so mu falls in band (least at 2.6
GHz at ss_cold and 3.0 GHz at ff_cold with k = 0.3). With k = 0 the drains' common mode sees the
transformer's common-mode inductance straight to an AC ground, an undamped resonance near 5.2 GHz,
and mu is least at 5.1 to 5.4 GHz.

Every trial below ran through ``signoff sim`` on a copy of the work tree with a trial
circuit/tap_network.spice, extracted core. A copy of a run deck that was run by plain ngspice
outside signoff gave other figures (15.7 mA of supply current at ff_cold instead of 13.3 mA), so no
trial figure comes from such a run. The stress into 2:1 is the vswr bench at ss_cold at the two
phases that were worst (``signoff sim signoff/cacao_drive.toml vswr --corner ss_cold --samples 0 -j
2 --at load_phase=90,135``), and the common-mode impedance at 2f0 is the drains' impedance from an
AC run at the operating point (both drains driven alike).

===========================================  =========  =========  =================  ==============
Tap network (with 100 pF from vdd to vss)    mu, 1 pH,  mu, 1 pH,  Z at 2f0, ss_cold  2:1 stress at
                                             k = 0      k = 0.3    (ohm)              90/135 deg (V)
===========================================  =========  =========  =================  ==============
tap at vdd                                   >= 1.028   >= 1.038   227 + j376         2.040 / 2.080
1 nH coil with 20 ohm                        >= 1.028   >= 1.038   257 - j13          2.113 / 2.037
2 nH coil with 30 ohm                        not run    not run    179 - j44          2.124 / 2.025
0.5 nH coil with 20 ohm                      not run    not run    365 + j7           2.140 / 2.108
2 nH coil with 8 ohm                         not run    not run    253 + j127         2.028 / 1.950
9.3 ohm resistor                             not run    not run    226 + j105         1.980 / 1.887
14 ohm resistor                              not run    not run    195 + j53          1.963 / 1.853
14 ohm resistor, 5 pF from the tap to vss    not run    not run    140 + j253         1.886 / 1.824
14 ohm resistor, 2.2 pF from the tap to vss  >= 1.028   >= 1.038   134 + j163         1.861 / 1.746
===========================================  =========  =========  =================  ==============

The 100 pF from vdd to vss is what holds k = 0.3 (it moves the supply loop to about 1.0 GHz, below
the balun's band). Either that decoupling or a damped feed alone holds k = 0. The review's 1 nH coil
with 20 ohm lowered the stress into 50 ohm at ss_cold from 1.883 to 1.569 V (OP1dB 6.22 dBm, PAE
9.78 %, p1db bench) but raised it into 2:1 at 90 degrees to 2.113 V. The second harmonic at the
drains lowers the drain peaks when the drains' common-mode load at 2f0 is damped and inductive, that
is with the common-mode resonance above 2f0. A coil in the feed pulls the resonance down, so the
feed is a resistor. The resistor also drops about 0.1 V at the pair's DC current, which lowers every
drain peak. The small MIM at the tap lifts the resonance to about 5.5 GHz at ss_cold. The chosen
network is the last row, with its feed then drawn 131 by 4 um for the pair's current, which reads
13.2 ohm at tt.

With the feed and tap MIM of the last row, the decoupling from vdd to vss was swept at 1 pH:

=============  ====================  ====================  =====================
Added (pF)     least mu, k = 0.3     mu in band, k = 0.3   mu, k = 0.5, ff_cold
=============  ====================  ====================  =====================
0              0.876 (ff_cold)       0.88                  0.166
20             1.038                 >= 1.25               0.504
40             1.038                 >= 1.31               0.668
100            1.038                 >= 1.32               0.806
200            not run               not run               0.860
=============  ====================  ====================  =====================

No network in this block made k = 0.5 with a stiff supply stable at ff_cold, because any capacitance
across the supply pins, the bias block's 20 pF included, closes the supply loop. With that 20 pF
removed from the bias block in a copy and the decoupling moved behind the feed (14 ohm from vdd to
the tap, 100 pF from the tap to vss, with or without 7.0 ohm in series with it), mu was at least
1.028 and K in band at least 3.5 at every corner with the bond at 1 pH and 1 nH and k = 0, 0.3 and
0.5 (sp bench, extracted core). With 7.0 ohm in series, the same copy gave a stress of 1.548 V and
OP1dB of 5.41 dBm at ss_cold (p1db bench) and 1.962 V into 2:1 at 90 degrees (vswr bench), so that
variant still needs a tap MIM tuned for 2f0 before it keeps the 2:1 bound.

The final network (13.2 ohm feed at tt, 2.2 pF at the tap, 100 pF from vdd to vss, 51,100 um2 of
MIM) gave these figures, extracted core (``signoff sim signoff/cacao_drive.toml sp startup --corner
tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2``, the same with ``p1db tran pddrive``, and ``signoff sim
signoff/cacao_drive.toml vswr --corner ss_cold,ss_hot,tt,ff_cold --samples 0 -j 2 --at
load_phase=0,45,90,135,180,225,270,315``):

================================================  =====  =======  ======  =======
Figure                                            tt     ss_cold  ss_hot  ff_cold
================================================  =====  =======  ======  =======
mu, 1 nH, k = 0.3                                 1.068  1.058    1.062   1.068
mu, 1 nH, k = 0.5                                 1.068  1.068    1.068   1.068
mu, 1 pH, k = 0.3                                 1.048  1.039    1.040   1.058
mu, 1 pH, k = 0                                   1.038  1.028    1.028   1.053
Quiet output, 1 pH, k = 0 (dBm)                   -225   -218     -217    -230
Quiet drain common mode, 1 pH, k = 0 (dBV)        -126   -117     -117    -120
Stress into 50 ohm up to 3 dBm (V)                1.586  1.591    1.502   1.772
Largest stress into 2:1 at the same drive (V)     1.841  1.869    1.871   1.855
OP1dB (dBm)                                       6.21   5.85     5.20    5.69
PAE at 3 dBm (%)                                  8.16
================================================  =====  =======  ======  =======

Before the change the p1db bench gave a stress of 1.745, 1.883, 1.801 and 1.772 V, OP1dB of 5.60 and
5.16 dBm at ss_cold and ss_hot and a PAE of 8.16 % (see Characterisation of the self-biased core),
and the vswr bench gave up to 2.055 V into 2:1 at ss_cold and 2.056 V at ss_hot (R49). The stress at
ff_cold is unchanged, because Vds of the balun's common-source device (xmcs) sets it there.

The drain loop of ``make cmloop`` cannot see the failure it was added for. With the tap at vdd, 1 pH
and k = 0 (the tap_network_removed fault applied to a copy, ``signoff sim signoff/cacao_drive.toml
cmloop --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --at package_lvdd=1p --at package_k=0``),
Middlebrook's loop through the drains stayed below unity (-0.7 to -3.8 dB) at every corner, although
the startup bench on the same copy found the drains oscillating at ss_cold and ff_cold (output -31.1
and -24.9 dBm, drain common mode +0.7 and +1.4 dBV with no drive). A break in the drain lines splits
the circuit into two one-ports, the core and the transformer, and the general result gives no loop
gain for two one-ports. The drains' common-mode impedance shows it instead (its real part fell to
-2983 ohm at 5.07 GHz at ss_cold), so the bench also prints the least drain conductance and writes
its curve (drain_conductance.txt in each run folder).

The top level gained the tap net, so the bias_lines_swapped fault, whose context held the old
transformer line, no longer applied. Its context now holds the tap network's line, and it applies
again (``git apply --check``).

Stress through a supply step
----------------------------

The supply step bench (``signoff sim signoff/cacao_drive.toml supplystep``, the die supply from
1.62 to 1.98 V in 10 ns at 40 ns and back at 200 ns, extracted driver_core with the other blocks
as schematics, 1 nH package with k = 0.3) failed the stress bound in the 20 ns after the rising
edge, with 2.318 V (Vds of M4) at ss_cold and -12.57 dBm (run folder build/lead/step_ss_cold). The
balun's loads hung from vdd through the power-down header, so both outputs rose with the step and
pushed the driver gates
up by about 0.1 V through the 1.4 pF coupling MIMs. The pair's current surged while x still lagged,
and the drain peak reached 3.12 V. Every trial below ran at ss_cold. The first three ran at -12.57
dBm, the others at the bench's own drive for 3 dBm into 50 ohm at 1.62 V.

=====================================================  ==========  ===========  ===========
Trial on the balun's load supply                       Drive       Stress       Kept
=====================================================  ==========  ===========  ===========
None (design before)                                   -12.57 dBm  2.318 V      no
Ideal 1 ohm with 30 nF, a diagnosis only               -12.57 dBm  1.800 V      no
res_high_po of 37 ohm with 200 pF of MIM to vss_in     -12.57 dBm  1.889 V      no
Driver gate feeds of 1 kohm instead of 2 kohm          -12.57 dBm  2.247 V      no
37 ohm with 200 pF                                     -12.40 dBm  1.910 V      no
75 ohm with 100 pF                                     -12.18 dBm  1.901 V      yes
37 ohm with 100 pF                                     -12.41 dBm  2.043 V      no
Native follower from a 26 ns filtered vdd              -12.32 dBm  1.850 V      no
=====================================================  ==========  ===========  ===========

The first trials gave their capacitance as an instance multiplier of 100 um square units, and
were first read as half the values above. Runs of the same circuits written as separate 20 pF
units later gave the same figures to the last digit, 1.910 V with 200 pF and 2.043 V with
100 pF, so the table gives the capacitance as simulated. The diagnosis showed that the load
supply alone carries the fault.

A native follower (nfet_03v3_nvt, 200 um by 0.5 um, its gate on vdd through 32 kohm with 0.8 pF)
held the bound at every corner with little area (1.772, 1.850, 1.774 and 1.847 V at tt, ss_cold,
ss_hot and ff_cold, run folder build/step/follow), but the specification names the devices of the
circuit (nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po), so it was not kept. The loads now
hang from vdd through the header, a 75 ohm res_high_po and five 20 pF MIM units to vss_in, a
7.5 ns filter that drops 0.3 V at the balun's 4 mA.

With 37 ohm and 100 pF the whole supply-step bench (``signoff sim signoff/cacao_drive.toml
supplystep --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 4``, run folder build/lead/rc_step,
extracted core) gave 1.976, 2.043, 1.952 and 2.105 V (tt, ss_cold, ss_hot, ff_cold), over the
bound at ss_cold and ff_cold. With 37 ohm and 200 pF it gave 1.853, 1.910, 1.813 and 2.013 V,
still 0.016 V over at ff_cold. With 75 ohm and 100 pF it gave 1.841, 1.901, 1.805 and 1.985 V
against bounds of 1.98 V during the step and 1.95 V before it, within the bound at every corner
(trial copies of the tree in /tmp/v200 and /tmp/v75, not kept). The margin at ff_cold is 0.014 V.

The bench itself now finds its drive with three trials at 1.62 V before the step, like the
mismatch bench, rather than taking one constant a corner from the make target, and it reports
that drive as drive_dbm.

Model chain record after the balun and bias changes
---------------------------------------------------

With the tap network, the replica loop and the balun's load-supply filter in place, the first
whole signoff run on a clean clone (``.ci/run``, extracted core) missed model_compression_peak at
ss_cold, 0.333 dB against 0.25 dB (0.20 dB at ss_hot), with AM-PM errors of 0.98 and 0.68 degrees
at the 16QAM peak. Every other model row was met. The model compressed more than the transistors
at the peak, 3.25 against 2.92 dB at ss_cold. The chain ran each level for 33.5 ns and the
whole-circuit runs for 43.5 ns, and the 7.5 ns filter of the balun's load supply and the replica
loop's vb_drv line still move under a deep drive after 33.5 ns. With the chain's record at 43.5 ns
the model bench at ss_cold (``signoff sim signoff/cacao_drive.toml model --corner ss_cold
--samples 0``, a copy of the tree, extracted core) gave 0.039 dB and 0.06 degrees at the peak and
0.007 dB at the 1 dB point. The chain now runs 43.5 ns a level, which adds about 80 s a corner to
the model bench.


Neutralization ratio read with swinging drains
----------------------------------------------

The core bench injected into x_p and then into x_n with the transformer and 50 ohm at the drains,
so each drain swung with its own x (3.7 times at tt, injecting into x_p). The extracted core
carries 1.66 fF from drain_p to gate_p and 1.60 fF from drain_n to gate_n, and the two-injection
solve, which assumes that a gate reaches only x_p and x_n, counted that wiring times the drain
swing as Cgd_eff. The bench read 0.692, 0.838, 0.851 and 0.561 at tt, ss_cold, ss_hot and ff_cold,
about 15 % below the ratio that the datasheet defines. On a passive stand-in with known ratios of
0.80 and 0.60, and 3 to 4 fF from each drain to its gate, the old deck read 0.552 where the answer
was 0.60, and 0.611 for a second stand-in whose answer was 0.90. The drains are now held at the
corner's supply by DC sources, and the common gate feed is held at AC ground by 100 pF, because
through it each gate reached the other and the stand-in read 0.804 for 0.80. The bench gives 0.810,
0.983, 0.984 and 0.661 at the four corners (``signoff sim signoff/driver_core.toml core --samples
0``, extracted core), and the stand-in cases stay as a unit test (test_core). A first guard against
a node name missing from the core refused an internal node above 10 kohm, and missed, because
ngspice gives a node that holds nothing but the injection 1 ohm in an AC run. The bench now prints
no ratio when an injection moves no gate. The margin to 1.0 at the ss corners is 1.6 %, not the
15 % that the old figures showed.
