# Bench measurements

The cacao package turns the files that the cacao-drive benches write into the figures that the sign-off tool judges. The sign-off tool runs each deck in a run folder of its own and then calls the post from the repository root:

```
SIGNOFF_DIR=run/folder python3 -m cacao.post tran
```

The post reads the files in `SIGNOFF_DIR`, prints progress on stderr and prints one line `name = number` per figure on stdout. A figure that cannot be measured is never printed, and the exit status is then non-zero (the in-band figures of sp are the one exception, below). A missing file, a missing column, a value that is not finite or a record too short for the cycles asked stops the whole bench.

## Settings

You can change the drive and timing through the environment. Unset variables take the values below.

| Variable | Default | Used by |
| --- | --- | --- |
| `CACAO_TONE_HZ` | 2.44e9 | tran, p1db, overdrive |
| `CACAO_PIN_DBM` | -20 | tran (available input power from 50 ohm) |
| `CACAO_LOAD_OHM` | 50 | tran, p1db, overdrive |
| `CACAO_CYCLES` | 8 | tran, p1db (settled cycles at the end of each record), overdrive (settled cycles before and during the overdrive, and cycles that must stay recovered) |
| `CACAO_PD_FALL_NS` | 100 | startup |

## Files and figures

Every waveform record is written by ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`, so its first line names the vectors and its first column is time. Columns that the post does not use are ignored.

| Bench | Files | Columns read | Figures |
| --- | --- | --- | --- |
| sp | `sp.s2p` | S-parameters, port 1 = rf_in, port 2 = rf_out, 50 ohm | `gain_db`, `s12_db`, `s11_band_db`, `s22_db`, `mu_min`, `mu_prime_min`, `stable_pass`, `k_min`, `k_band_min`, `mu_band_min`, `band_low_ghz`, `band_high_ghz` |
| tran | `tran.txt` | `time`, `v(rf_out)` | `pout_dbm`, `gain_db`, `hd2_dbc`, `hd3_dbc` |
| p1db | `p1db_0.txt`, `p1db_1.txt`, ... | `time`, `v(rf_out)`, `pin_dbm`, `isupply`, `vsupply`, `vdet`, `vdet_ref`, `vds3`, `vgd3` | `gain_ss_db`, `op1db_dbm`, `ip1db_dbm`, `pdc_mw`, `pae_pct`, `det_3dbm_mv`, `vds3_3dbm_v`, `vgd3_3dbm_v`, `vds3_peak_v`, `vgd3_peak_v`, `det_rising` |
| startup | `startup.txt` | `time`, `v(rf_out)`, `vcm`, `isupply` | `pd_current_ua`, `settle_ns`, `quiet_dbm`, `cm_dbv` |
| overdrive | `overdrive.txt` | `time`, `v(rf_out)`, `envelope`, `isupply`, `vds3` | `idd_ma`, `idd_overdrive_ma`, `pout_overdrive_dbm`, `vds3_overdrive_peak_v`, `recovery_ns` |

The sp sweep must run from 0.1 to 10 GHz with 2.40, 2.44 and 2.48 GHz on its grid. The carrier figures are read at 2.44 GHz, `s11_band_db` is the worst over 2.40 to 2.48 GHz and `mu_min`, `mu_prime_min` and `k_min` are the least over the whole sweep. `stable_pass` is 1 when `mu_min` is at least 1 and `gain_db` is at least 9 dB.

At the ends of the sweep mu is close to 1/|S22| of the output transformer, so the post also reports the stability of the band where the circuit has gain. `k_band_min` and `mu_band_min` are the least K and mu over the points where |S21| is above 0 dB. `band_low_ghz` and `band_high_ghz` are the 0 dB crossings of |S21| below and above those points, interpolated linearly in dB between grid points. If the gain rises above 0 dB in more than one stretch, the edges are those of the lowest and the highest stretch and the post says so on stderr. An edge is not printed when the gain is still above 0 dB at that end of the sweep, and none of the four figures is printed when the gain is nowhere above 0 dB. The post says so on stderr and still exits zero, because these four figures gate nothing and a failed post would void the bench's locked rows (a circuit fault that kills the gain must still be read as a gain of, say, -47 dB).

Tone figures use exactly the last `CACAO_CYCLES` periods of the record. The ngspice time points are resampled onto a uniform grid by a cubic spline, and the harmonics are taken by a DFT over those whole periods. Power into the load is |V|^2 / (2R) with V the peak amplitude.

In p1db, the small-signal gain `gain_ss_db` is that of the lowest level, and the 1 dB point is interpolated linearly between the two levels that bracket it. Compression is not linear in dB over a wide step, and a reference that is already compressed moves the point, so the post refuses `op1db_dbm` and `ip1db_dbm` unless both rules below hold at the measured point.

| Rule | Limit |
| --- | --- |
| lowest level below the input 1 dB point | at least 20 dB |
| step between the two levels that bracket the 1 dB point | at most 0.5 dB |
| step between the two levels that bracket 3 dBm output | at most 1 dB |

`pdc_mw` is the largest supply power from the lowest level up to 3 dBm output, and `pae_pct`, `det_3dbm_mv`, `vds3_3dbm_v` and `vgd3_3dbm_v` are interpolated at 3 dBm output. When no level reaches 3 dBm, or the step around it is too wide, these five figures are left out and the post exits non-zero. The cascode peaks are the largest magnitude over the settled cycles of every level. `det_rising` is 1 when the detector reading rises from each level to the next in input power.

The p1db bench chooses its own levels to meet these rules with few runs, because every level is a 33.5 ns transient from a fresh operating point. It runs -40 dBm as the reference and then 1 dB steps from -20 dBm. It stops once the level has reached -9 dBm, the output 3 dBm and the gain has fallen 1 dB, or after +5 dBm, so the cascode peaks belong to that top level. It then runs a level 0.5 dB below the first one that is 1 dB compressed. It also runs a level 0.5 dB beyond either end of that step whose compression lies within 0.02 dB of 1 dB, so that a slightly different reading in the post still finds a 0.5 dB step around the point. The bench estimates the gain by its own integral over the last 8 cycles. The levels are numbered in the order they run, and the post sorts them by input power.

A `signoff sim` run of the p1db bench on the schematic at tt stopped at -9 dBm after 14 levels and took about 90 s on one core, and the gain estimates of the bench agreed with the post within 0.001 dB.

In startup, `pd_current_ua` is the average supply current over the 20 ns before the pd edge. `settle_ns` runs from the edge until the supply current stays within 2 % of its average over the last 100 ns of the record. A current that never settles gives the record length past the edge. `quiet_dbm` (into 50 ohm) and `cm_dbv` (RMS) are the largest spectral lines over the last 400 ns with a Hann window, DC excluded. That window must start after the edge.

The overdrive bench drives the whole circuit on the package with -20 dBm available from 50 ohm, raises the drive to +10 dBm for 40 ns with 1 ns ramps, and drops it back to -20 dBm for 200 ns. The record carries the open-circuit source amplitude as `envelope`, and the post finds the ramps from it, so it refuses a record with no overdrive pulse or one whose drive never falls back. The figures are read in these windows:

| Figure | Window |
| --- | --- |
| `idd_ma` | average supply current over the last `CACAO_CYCLES` cycles before the drive rises |
| `idd_overdrive_ma` | average supply current over the last `CACAO_CYCLES` cycles before the drive falls |
| `pout_overdrive_dbm` | output tone over the same cycles, into `CACAO_LOAD_OHM` |
| `vds3_overdrive_peak_v` | largest drain_p - x_p from the start of the rise to the end of the fall, both ramps included |
| `recovery_ns` | from the end of the fall to the end of the last cycle whose output tone lies more than 0.1 dB from its level before the overdrive |

For `recovery_ns` the output tone is measured cycle by cycle from the end of the fall, each whole cycle by its own DFT, and compared with the average of the `CACAO_CYCLES` cycles before the rise. The last `CACAO_CYCLES` cycles of the record must all lie within 0.1 dB, or the figure is refused because the record does not show that the tone stays back. The bench has no row, so `signoff run` does not run it. `make overdrive` runs it at the four corners, prints the figures and keeps each corner's run folder under `build/overdrive`.

## Tests

The tests run in well under a minute:

```
python3 -m pytest tests
```

The records in `tests/cases` are synthetic, and `tests/cases/make_cases.py` writes them again. A test checks that the committed files match its output, so you must run the script after changing it.
