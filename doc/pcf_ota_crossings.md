# pcf_ota at the crossings of the specification

The specification's five corners leave out six crossings of its ranges, which signoff/pcf_ota.toml adds as corners of its own: ss_cold (ss, wcs, 3.0 V, -40 C), ff_hot (ff, bcs, 3.0 V, 125 C), ss_hot_bcs (ss, bcs, 3.0 V, 125 C), ff_cold_wcs (ff, wcs, 3.6 V, -40 C), sf_cold (sf, 3.0 V, -40 C) and fs_hot (fs, 3.6 V, 125 C). Every row without a corner list of its own is held there in each `signoff run`. The three Monte Carlo rows (mc_latched, mc_gain and mc_unstable) and the offset_sigma row are held at the five corners only, so the mc bench was run once at each crossing outside CI, as recorded here.

## Run

The mc bench ran on the extracted netlist, with the 30 samples and the fixed seeds of signoff's own run, by one command for each crossing:

```
signoff sim signoff/pcf_ota.toml mc --corner ss_cold --samples 30
```

The layout was built by `make all` from designs/pcf_ota/sizing.toml as committed in a1bf273, which commit 01ba3b9 leaves unchanged, and `signoff run signoff/pcf_ota.toml` on the same build ended in SIGNOFF PASS. signoff sim extracts the layout itself, as in its own run.

## Results

| crossing | least gain (dB) | greatest gain (dB) | latched samples | unstable samples | offset sigma (mV) |
|---|---|---|---|---|---|
| ss_cold | 73.44 | 80.33 | 0 | 0 | 1.55 |
| ff_hot | 72.95 | 77.73 | 0 | 0 | 1.42 |
| ss_hot_bcs | 73.61 | 78.24 | 0 | 0 | 1.40 |
| ff_cold_wcs | 72.42 | 79.55 | 0 | 0 | 1.57 |
| sf_cold | 73.61 | 80.56 | 0 | 0 | 1.52 |
| fs_hot | 72.63 | 77.35 | 0 | 0 | 1.44 |

Every sample at every crossing meets the three binding rows (no latch, no right-half-plane pole, a gain of at least 60 dB), and the offset sigma stays below the 3 mV of the stretch row. The least gain of all, 72.42 dB at ff_cold_wcs, equals that of ff_cold in the same signoff run, because the capacitor corner does not move the DC gain. In the same way ss_hot_bcs repeats the gains of ss_hot. At the five corners of that run the least gain was 72.29 dB (fs_cold) and the offset sigma at tt 1.49 mV.

No crossing missed a row, so no design change was needed and no row of the project's own was added for a crossing.
