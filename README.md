# cacao-drive

cacao-drive is a 2.44 GHz differential PA driver for a low-power radio transmitter, designed on SKY130 (sky130A). A common-gate/common-source active balun with tuned loads splits the 50 ohm single-ended input into a differential drive and confines the gain to the band. A differential cascode pair amplifies it, with cross-coupled MIM capacitors cancelling the gate-drain (Miller) capacitance of its common-source devices. A centre-tapped transformer balun returns the signal to a 50 ohm single-ended output, its tap fed through a small resistive network that damps the drains' common mode. A replica bias generator sets every current from one 50 uA reference and turns the driver off from a power-down pin, and a source-follower envelope detector reports the output level.

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The neutralized core (driver_core) is drawn as a common-centroid layout by a klayout.db script. The output transformer, the input coil and the balun's two tank coils are lumped models with a Q of 10, outside the IP. A Python complex-envelope model, built at each corner from block benches and joined with the package, gives the full compression curve and the spectral regrowth of 16QAM.

```
rf_in ─┤├─┬── balun ═══ gate_p/gate_n ═══ driver_core ═══ drain_p/drain_n ═══ transformer ──┬── rf_out
 5 pF     │  (CG + CS)                   (M1..M4, Cn1, Cn2)             (centre tap from   │
   input coil   ▲                          ▲           ▲                 tap_network,      detector ── vdet, vdet_ref
   16 nH  │     │ vb_cg, vb_cs, vb_drv     │ vcas      │                 tuned secondary)   ▲ vb_det, vb_sink
       vss_in   └──────────────────────── bias ────────┴──────────────────── │ ─────────────┘
  (coil, balun)                      iref ┘  └ pd     vss (core, bias,    vss_out (secondary
                                                       detector, tap)      and its MIM)
```

## Results

Every figure below comes from `signoff run signoff/cacao_drive.toml` as `.ci/run` ran it on a clean clone with an empty HOME (SIGNOFF PASS), with driver_core simulated from its extracted layout (capacitance only) and the other blocks from the schematic. The IP sits on the package model below in every run. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Power gain at 2.44 GHz (dB) | at least 10 | 14.7 | 15.5 | 13.3 | 16.8 |
| S12 at 2.44 GHz (dB) | at most -30 | -52.7 | -51.6 | -52.5 | -53.6 |
| Output P1dB (dBm) | at least 3, ss |  | 5.4 | 4.7 |  |
| mu, least from 0.1 to 10 GHz | at least 1 | 1.068 | 1.059 | 1.062 | 1.068 |
| Mismatch samples stable with 9 dB gain | at least 98 of 100, ss_cold | | 100 of 100 | | |
| Supply power up to 3 dBm output (mW) | at most 45, tt | 23.4 |  |  |  |
| Tone gain in transient at -20 dBm (dB) | at least 10 | 14.7 | 15.5 | 13.3 | 16.7 |
| Cn_eff/Cgd_eff, extracted core | 0.5 to 1.0 | 0.810 | 0.983 | 0.984 | 0.661 |
| Output with no drive after power-up (dBm) | at most -60 | -216 | -213 | -216 | -220 |
| Drain common mode with no drive (dBV) | at most -60 | -135 | -130 | -131 | -142 |
| Power-up time after pd falls (ns) | at most 1000 | 175 | 510 | 327 | 103 |
| Model gain against transistors (dB) | at most 1 | 0.02 | 0.01 | 0.02 | 0.00 |
| S11 over 2.40 to 2.48 GHz (dB), stretch | at most -10 | -24.7 | -28.0 | -17.7 | -22.1 |
| PAE at 3 dBm output (%), stretch | at least 8, tt | 8.3 |  |  |  |

The project adds rows of its own at every corner:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| mu with k = 0.5 between the ground wires | at least 1 | 1.068 | 1.068 | 1.068 | 1.068 |
| mu with the supply wire at 1 pH (k = 0.3) | at least 1 | 1.048 | 1.039 | 1.040 | 1.059 |
| mu with the supply wire at 1 pH and k = 0 | at least 1 | 1.038 | 1.028 | 1.028 | 1.053 |
| Output with no drive, supply wire at 1 pH and k = 0 (dBm) | at most -60 | -230 | -230 | -230 | -230 |
| Drain common mode with no drive, supply wire at 1 pH and k = 0 (dBV) | at most -60 | -135 | -130 | -131 | -142 |
| Largest voltage across two terminals of an RF device, idle to 3 dBm output (V) | at most 1.95, or 1.98 at ff_cold | 1.515 | 1.576 | 1.488 | 1.667 |
| x_p and x_n at idle (V) | 0.45 to 0.95 | 0.71 | 0.50 | 0.54 | 0.90 |
| Least Vds - Vdsat of M1 and M2, idle to 3 dBm output (V) | at least 0 | 0.35 | 0.18 | 0.16 | 0.59 |
| Pair current over 24 replica fingers | 0.95 to 1.05 | 1.018 | 1.010 | 1.008 | 1.037 |
| Model compression error at its input 1 dB point (dB) | at most 0.25 | 0.01 | 0.01 | 0.01 | 0.01 |
| Model compression error at the 16QAM peak drive (dB) | at most 0.25 | 0.02 | 0.04 | 0.01 | 0.03 |
| Model AM-PM error at its input 1 dB point (degrees) | at most 1.5 | 0.05 | 0.04 | 0.05 | 0.04 |
| Model AM-PM error at the 16QAM peak drive (degrees) | at most 1.5 | 0.09 | 0.06 | 0.04 | 0.07 |
| Supply current with pd high (uA) | at most 10 | 1.80 | 1.62 | 1.62 | 1.98 |
| Supply current with pd high under +5 dBm of drive (uA) | at most 10 | 3.51 | 2.53 | 3.19 | 3.57 |
| Detector reading at 3 dBm output (mV) | at least 50 | 119 | 141 | 115 | 126 |

The stress row keeps every device that carries RF (core, balun and detector) within the range in which the kit's MOS models hold, up to the rated output. The detector reading rises with every drive level at every corner. The row with k = 0.5 is the package crossing that sets the loop gain through the grounds, and the two rows at 1 pH hold the IP stable on a stiff supply at the die. The drawn core passes `signoff run signoff/driver_core.toml` (SIGNOFF PASS): zero DRC errors in KLayout's deck and in Magic's full rules, an LVS match, and the neutralization row on the extracted core at every corner. The datasheet in doc/datasheet.rst gives the operating points, the device stress into a 2:1 mismatch, through a supply step and under overdrive, the noise figure, the crossings of supply wire and ground coupling, the stability margins and the worth of the neutralizing capacitors.

## Package

Every bench places the IP on this package model, with the 50 ohm ports, iref and pd referred to the bench ground. No IP pin is tied to the bench ground directly. A figure on an ideal ground says so.

| Pin | Model to the bench ground |
|---|---|
| vdd | 1 nH and 0.2 ohm (package_lvdd) |
| vss | 0.2 nH and 0.05 ohm (three down-bonds) |
| vss_in, vss_out | 0.5 nH and 0.1 ohm each, on opposite sides of the die |
| coupling | k = 0.3 from vss to each of vss_in and vss_out, none between vss_in and vss_out |

benches/fixture.spice holds the model. Its parameters package_lvdd (the supply wire), package_k and package_lrf (the vss_in and vss_out wires) can be changed with `--at`, as the crossings and the mu_coupled and stiff-supply rows do. The reference current comes from the bench supply through a source whose compliance ends at the supply, so the supply current with pd high counts whatever the iref pin draws.

## Getting started

You need the machine's own tools on the PATH: ngspice 45, Magic, netgen and `signoff`, the project's sign-off command. `signoff` judges every row above, the lock on the limits, the drawn core's DRC and LVS, and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The SKY130 kit must lie under $PDK_ROOT. You also need Python 3.11 or newer with its venv module. The Makefile makes a virtual environment in build/venv, installs the packages of requirements.txt into it, and runs every Python command from it, the sign-off's measurement posts included. If you call `signoff sim` by hand, activate it first (`. build/venv/bin/activate`).

| Command | What it does |
|---|---|
| `make layout` | draws driver_core into build/gds/driver_core.gds |
| `make typical` | draws the core, runs the eight sign-off benches (sp, core, tran, startup, pddrive, pair, p1db, model) at the typical corner in one `signoff sim` call and prints the results table. Without the pair bench it took 7 minutes 19 seconds on 8 cores on a clean clone of the previous revision, most of it in p1db. This revision was not timed |
| `make test` | makes the virtual environment, runs the unit tests (pytest), draws the core, then `signoff run` on each configuration in signoff/ |
| `make crossings` | runs the shortest bench of each block at the crossings of the supply, temperature, passive and package ranges, and the sp bench over the supply wire (1 pH to 2 nH) against the ground coupling (0 to 0.5) |
| `make worth` | gain, S12 and input capacitance with and without Cn, on the package and on an ideal ground, with the schematic core |
| `make cmloop` | common-mode loop gain of the driver broken in the gate lines and in the drains, and the drains' common-mode conductance from 0.1 to 30 GHz, every corner |
| `make offset` | detector offset over 100 mismatch samples at tt and ss_cold |
| `make overdrive` | supply current, cascode stress and recovery under +10 dBm of drive |
| `make vswr` | device stress and spurious lines into a 2:1 mismatched load at eight phases, every corner |
| `make supplystep` | device stress and settling through a 10 ns supply step from 1.62 to 1.98 V and back at the drive for 3 dBm, every corner |
| `make noise` | noise figure at 2.44 GHz and output noise density from 2.0 to 3.0 GHz, small signal, every corner |
| `make plots` | draws the datasheet's pictures (S-parameters, compression, 16QAM spectrum, detector reading, layout) and writes its tables, doc/results.rst, from the last `signoff run` |

CI runs `.ci/run`, which makes the virtual environment, calls `make test` and prints signoff/pending. On 8 cores `.ci/run` took 46 minutes 11 seconds of wall time on a clean clone of this revision with an empty HOME, with nothing else running: the whole `signoff run signoff/cacao_drive.toml` spent 23 minutes on its rows, of which each p1db run took 8 to 10 minutes, and 22 minutes on its planted faults, and `signoff run signoff/driver_core.toml` took under a minute. The previous revision, whose long benches are the same, took 27 minutes 31 seconds (99 CPU minutes) in the same way, and the tables that it gave differ from this run's only in the Cn_eff/Cgd_eff row. The characterisation targets are kept out of CI, and their results are recorded in the datasheet.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm single-ended input, AC-coupled |
| rf_out | output | 50 ohm single-ended output, at vss_out for DC through the secondary |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | driver core, bias and detector |
| vss_in | ground | return of the input coil and the balun, and of the balun's bias decoupling |
| vss_out | ground | return of the transformer secondary and its tuning MIM |
| iref | input | 50 uA reference current, sunk by a diode-connected nfet |
| pd | input | power down, active high, CMOS levels. Follow the enable sequence under "Power-down and start-up" in the datasheet |
| vdet | output | detector level, for a high-impedance reader |
| vdet_ref | output | detector reference level. The reading is vdet - vdet_ref |

## Open items

signoff/pending lists what is not met yet, and CI prints it. Every row of the specification is met, the two stretch rows included, and both configurations end with SIGNOFF PASS. Three items stay open:

- the closed-loop output-power mode, which is not built yet;
- the pair's tracking of its replica at 1/16 of full current, 1.053 of the replica's ratio at ff_cold in a trial against a goal of 5 %, which the current DAC of that mode will reach;
- the plan's 20 fF of drawn wiring on each internal node, where the drawn core carries 24.2 and 23.4 fF after four recorded attempts (see Design failures).

The IP is not stable with a stiff supply at the die and k = 0.5 between the ground wires at ff_cold (mu 0.921, `make crossings`). No row asks for that package, and the datasheet states the range of supply wire and coupling over which every row holds.

## Layout

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a block (balun, driver_core, bias, detector, tap_network), the lumped passives and the top level |
| layout/ | the klayout.db script that draws driver_core, the script that sums the extracted wiring of each net, and the script that draws its picture |
| benches/ | ngspice testbenches, one a measurement, the package fixture, the model's block benches in benches/model/, and the characterisation configuration |
| cacao/ | the measurement package: Touchstone reading, mu and K, tone power, compression, settling, device stress, noise, the post scripts of the benches, and the complex-envelope model with its bench command |
| tests/ | unit tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
