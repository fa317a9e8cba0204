# cacao-drive

cacao-drive is a 2.44 GHz differential PA driver for a low-power radio transmitter, designed on SKY130 (sky130A). A common-gate/common-source active balun splits the 50 ohm single-ended input into a differential drive. A differential cascode pair amplifies it, with cross-coupled MIM capacitors cancelling the gate-drain (Miller) capacitance of its common-source devices. A centre-tapped transformer balun returns the signal to a 50 ohm single-ended output. A replica bias generator sets every current from one 50 uA reference and turns the driver off from a power-down pin, and a source-follower envelope detector reports the output level.

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The output transformer and the input coil are lumped models with a Q of 10, outside the IP.

```
rf_in ─┤├─┬── balun ═══ gate_p/gate_n ═══ driver_core ═══ drain_p/drain_n ═══ transformer ──┬── rf_out
 5 pF     │  (CG + CS)                   (M1..M4, Cn1, Cn2)             (centre tap vdd,   │
   input coil   ▲                          ▲           ▲                 tuned secondary)  detector ── vdet, vdet_ref
   16 nH  │     │ vb_cg, vb_cs, vb_drv     │ vcas      │                                    ▲ vb_det, vb_sink
         vss    └──────────────────────── bias ────────┴────────────────────────────────────┘
                                     iref ┘  └ pd
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the run `signoff run signoff/cacao_drive.toml` of this revision, whose verdict is SIGNOFF OPEN. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Power gain at 2.44 GHz (dB) | at least 10 | 18.5 | 19.8 | 17.6 | 20.7 |
| S12 at 2.44 GHz (dB) | at most -30 | -85.4 | -90.3 | -92.6 | -83.1 |
| Output P1dB (dBm) | at least 3, ss | 7.4 | 7.1 | 6.7 | 7.6 |
| mu, least from 0.1 to 10 GHz | at least 1 | 1.024 | 1.018 | 1.018 | 1.031 |
| Mismatch samples stable with 9 dB gain | at least 98 of 100, ss_cold | | 100 of 100 | | |
| Supply power up to 3 dBm output (mW) | at most 45, tt | 28.9 | 24.5 | 25.4 | 32.7 |
| Tone gain in transient at -20 dBm (dB) | at least 10 | 18.4 | 19.7 | 17.5 | 20.6 |
| Cn_eff/Cgd_eff | 0.5 to 1.0 | 0.748 | 0.904 | 0.895 | 0.622 |
| Output with no drive after power-up (dBm) | at most -60 | below -230 | below -230 | below -230 | below -230 |
| Drain common mode with no drive (dBV) | at most -60 | below -243 | below -243 | -211 | below -243 |
| Power-up time after pd falls (ns) | at most 1000 | 147 | 170 | 167 | 124 |
| Model gain against transistors (dB) | at most 1 | not built | not built | not built | not built |
| S11 over 2.40 to 2.48 GHz (dB), stretch | at most -10 | -17.8 | -18.4 | -16.7 | -14.8 |
| PAE at 3 dBm output (%), stretch | at least 8, tt | 6.9 | 8.2 | 7.8 | 6.1 |

The project adds three rows of its own at every corner. The supply current with pd high is at most 2.3 nA against a limit of 10 uA, and the detector reading at 3 dBm output is 123 to 146 mV against at least 50 mV, rising with every drive level. The datasheet in doc/datasheet.rst gives the operating points, the worth of the neutralizing capacitors and the device stress.

"Below -230 dBm" means that the record after power-up holds no resolved signal at all. The measurement reports its floor of 1 pV then, which lies far under ngspice's voltage tolerance.

## Getting started

You need the machine's own tools on the PATH: ngspice 45, and `signoff`, the project's sign-off command. `signoff` judges every row above, the lock on the limits and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The SKY130 kit must lie under $PDK_ROOT. Python 3.11 with the packages in requirements.txt is installed by the Makefile.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs the five sign-off benches (sp, core, tran, startup, p1db) at the typical corner and prints the results table |
| `make test` | installs the Python packages, runs the unit tests (pytest), then `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which calls `make test` and prints signoff/pending. A whole `signoff run` takes about three minutes on 8 cores. After it, `make plots` draws doc/sparameters.png and doc/compression.png from its run folders.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm single-ended input, AC-coupled |
| rf_out | output | 50 ohm single-ended output, at vss for DC through the secondary |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| iref | input | 50 uA reference current, sunk by a diode-connected nfet |
| pd | input | power down, active high, CMOS levels |
| vdet | output | detector level, for a high-impedance reader |
| vdet_ref | output | detector reference level. The reading is vdet - vdet_ref |

## Open items

signoff/pending lists what is not built or not met yet, and CI prints it. In short: the complex-envelope model and its row, the common-centroid layout of driver_core with its DRC, LVS and extracted rows, the layout fault and the model fault that come with them, the runs at the crossings of the specification's ranges, and the PAE stretch goal at tt.

## Layout

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a block (balun, driver_core, bias, detector), the lumped passives and the top level |
| benches/ | ngspice testbenches, one a measurement |
| cacao/ | the measurement package: Touchstone reading, mu, tone power, compression, settling, and the post scripts of the benches |
| tests/ | unit tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
