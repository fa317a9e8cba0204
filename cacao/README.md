# Bench measurements

The cacao package turns the files that the cacao-drive benches write into the figures that the sign-off tool judges. The sign-off tool runs each deck in a run folder of its own and then calls the post from the repository root:

```
SIGNOFF_DIR=run/folder python3 -m cacao.post tran
```

The post reads the files in `SIGNOFF_DIR`, prints progress on stderr and prints one line `name = number` per figure on stdout. A figure that cannot be measured is never printed, and the exit status is then non-zero. A missing file, a missing column, a value that is not finite or a record too short for the cycles asked stops the whole bench.

## Settings

You can change the drive and timing through the environment. Unset variables take the values below.

| Variable | Default | Used by |
| --- | --- | --- |
| `CACAO_TONE_HZ` | 2.44e9 | tran, p1db |
| `CACAO_PIN_DBM` | -20 | tran (available input power from 50 ohm) |
| `CACAO_LOAD_OHM` | 50 | tran, p1db |
| `CACAO_CYCLES` | 8 | tran, p1db (settled cycles at the end of each record) |
| `CACAO_PD_FALL_NS` | 100 | startup |

## Files and figures

Every waveform record is written by ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`, so its first line names the vectors and its first column is time. Columns that the post does not use are ignored.

| Bench | Files | Columns read | Figures |
| --- | --- | --- | --- |
| sp | `sp.s2p` | S-parameters, port 1 = rf_in, port 2 = rf_out, 50 ohm | `gain_db`, `s12_db`, `s11_band_db`, `s22_db`, `mu_min`, `mu_prime_min`, `stable_pass`, `k_min` |
| tran | `tran.txt` | `time`, `v(rf_out)` | `pout_dbm`, `gain_db`, `hd2_dbc`, `hd3_dbc` |
| p1db | `p1db_0.txt`, `p1db_1.txt`, ... | `time`, `v(rf_out)`, `pin_dbm`, `isupply`, `vsupply`, `vdet`, `vdet_ref`, `vds3`, `vgd3` | `gain_ss_db`, `op1db_dbm`, `ip1db_dbm`, `pdc_mw`, `pae_pct`, `det_3dbm_mv`, `vds3_3dbm_v`, `vgd3_3dbm_v`, `vds3_peak_v`, `vgd3_peak_v`, `det_rising` |
| startup | `startup.txt` | `time`, `v(rf_out)`, `vcm`, `isupply` | `pd_current_ua`, `settle_ns`, `quiet_dbm`, `cm_dbv` |

The sp sweep must run from 0.1 to 10 GHz with 2.40, 2.44 and 2.48 GHz on its grid. The carrier figures are read at 2.44 GHz, `s11_band_db` is the worst over 2.40 to 2.48 GHz and the stability factors are the least over the whole sweep. `stable_pass` is 1 when `mu_min` is at least 1 and `gain_db` is at least 9 dB.

Tone figures use exactly the last `CACAO_CYCLES` periods of the record. The ngspice time points are resampled onto a uniform grid by a cubic spline, and the harmonics are taken by a DFT over those whole periods. Power into the load is |V|^2 / (2R) with V the peak amplitude.

In p1db, the small-signal gain is that of the lowest level, and the 1 dB point is interpolated linearly between the two levels that bracket it. `pdc_mw` is the largest supply power from the lowest level up to 3 dBm output, and `pae_pct`, `det_3dbm_mv`, `vds3_3dbm_v` and `vgd3_3dbm_v` are interpolated at 3 dBm output. When no level reaches 3 dBm, these five figures are left out and the post exits non-zero. The cascode peaks are the largest magnitude over the settled cycles of every level.

In startup, `pd_current_ua` is the average supply current over the 20 ns before the pd edge. `settle_ns` runs from the edge until the supply current stays within 2 % of its average over the last 100 ns of the record. A current that never settles gives the record length past the edge. `quiet_dbm` (into 50 ohm) and `cm_dbv` (RMS) are the largest spectral lines over the last 400 ns with a Hann window, DC excluded. That window must start after the edge.

## Tests

The tests run in well under a minute:

```
python3 -m pytest tests
```

The records in `tests/cases` are synthetic, and `tests/cases/make_cases.py` writes them again. A test checks that the committed files match its output, so you must run the script after changing it.
