# pcf_ota at the crossings of the specification

The specification's five corners leave out six crossings of its ranges, which signoff/pcf_ota.toml adds as corners of its own: ss_cold (ss, wcs, 3.0 V, -40 C), ff_hot (ff, bcs, 3.0 V, 125 C), ss_hot_bcs (ss, bcs, 3.0 V, 125 C), ff_cold_wcs (ff, wcs, 3.6 V, -40 C), sf_cold (sf, 3.0 V, -40 C) and fs_hot (fs, 3.6 V, 125 C). Every row without a corner list of its own is held there in each `signoff run`. The three Monte Carlo rows (mc_latched, mc_gain and mc_unstable) and the offset_sigma row are held at the five corners only, so the mc bench was run once at each crossing outside CI, as recorded here.

## Run

The mc bench ran on the extracted netlist, with the 30 samples and the fixed seeds of signoff's own run, by one command for each crossing:

```
signoff sim signoff/pcf_ota.toml mc --corner ss_cold --samples 30
```

The layout was built by `make signoff` at commit 7683d4c from the sizing of 806 um2 committed there, and `signoff run signoff/pcf_ota.toml` on the same build ended in SIGNOFF PASS. signoff sim extracts the layout itself, as in its own run. The same record for the sizing of 1387 um2 that the tool wrote before (commit 01ba3b9) found no miss either, with a least gain of 72.42 dB and offset sigmas from 1.40 to 1.57 mV.

## Results

| crossing | least gain (dB) | greatest gain (dB) | latched samples | unstable samples | offset sigma (mV) |
|---|---|---|---|---|---|
| ss_cold | 73.68 | 78.32 | 0 | 0 | 1.77 |
| ff_hot | 72.93 | 76.47 | 0 | 0 | 1.78 |
| ss_hot_bcs | 73.82 | 77.36 | 0 | 0 | 1.69 |
| ff_cold_wcs | 72.59 | 77.16 | 0 | 0 | 1.92 |
| sf_cold | 73.81 | 78.43 | 0 | 0 | 1.81 |
| fs_hot | 72.82 | 76.29 | 0 | 0 | 1.79 |

Every sample at every crossing meets the three binding rows (no latch, no right-half-plane pole, a gain of at least 60 dB), and the offset sigma stays below the 3 mV of the stretch row. The least gain of all, 72.59 dB at ff_cold_wcs, equals that of ff_cold in the same signoff run, because the capacitor corner does not move the DC gain. In the same way ss_hot_bcs repeats the gains of ss_hot. At the five corners of that run the least gain was 72.51 dB (fs_cold) and the offset sigma at tt 1.80 mV.

No crossing missed a row, so no design change was needed and no row of the project's own was added for a crossing.
