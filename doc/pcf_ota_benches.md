# pcf_ota benches

pcf_ota is signed off by seven ngspice benches under benches/pcf_ota, one for each bench name of the locked specification signoff/pcf_ota.limits.toml. Each bench instantiates pcf_ota by name, takes the supply from {vdd}, the input common mode from {vicm} and the load on each output from {cload} (5 pF where no row sets it), and prints every figure as `name = number`. `signoff` supplies the models, the temperature and, for the mismatch rows, the seed of each sample. No bench sets a seed of its own.

Equation and figure numbers refer to High gain two-stage amplifier with positive capacitive feedback compensation (the PCF paper).

## Running the benches

You run every bench on the extracted netlist at every corner with

```
make clean all
signoff run signoff/pcf_ota.toml
```

While you work on a bench, `signoff sim signoff/pcf_ota.toml BENCH --corner tt` runs one bench and prints all that it prints, and `--schematic` runs it on the schematic netlist instead. The unit tests of the benches run in `make test`.

## Methods

| bench | method | figures |
|---|---|---|
| ac | open loop, output offset nulled by a DC servo, gain read over the block's own input pins and signed by its real part at 10 Hz | gain_db, gbw_mhz, pm_deg |
| op | operating point with the outputs held balanced by the servo | idd_ua |
| cmrr | two AC sweeps with the servo in place, the first differential and the second with both inputs in phase, CMRR = differential gain over the gain from input common mode to output common mode, read at 10 Hz and at the unity-gain frequency of the first sweep | cmrr_db, cmrr_gbw_db |
| psrr | two AC sweeps with the servo in place, the first differential and the second from VDD, PSRR+ = differential gain over the gain from VDD to OUTP, read at 10 Hz and at the unity-gain frequency | psrr_dc_db, psrr_gbw_db |
| noise | differential output noise with the servo in place, referred to the input by the gain at the pins on the same grid, read at 10 kHz and 1 MHz | vn_10k_nv, vn_1meg_nv |
| tran | unity-gain capacitive feedback as in Fig. 8a, 0.5 V differential steps for settling and 1 V steps for slewing | settle_ns, slew_vus |
| mc | one mismatch sample: servo offset, signed gain at 10 Hz, a rising and a falling DC sweep of the input difference, and a kicked open-loop transient at 5 pF | offset_mv, gain_db, latched, unstable |

The servo is the integrator of the ac bench (50 mS into 1 F, held to a DC gain of 50 by 1 kOhm). Every figure that depends on the differential gain is read over the block's own pins, so the servo drops out of it. The noise bench marks the servo resistor noiseless (`noisy=0`), so that only the block adds noise.

### cmrr and psrr

The common-mode gain follows section 2.4 of the PCF paper. It is the change of the output common mode, (OUTP + OUTN)/2, over the change of the input common mode, both read at the pins. The supply gain follows section 2.5 and is read at OUTP alone. Both benches need the differential sweep to cross unity gain, and a block that never does fails with a failed measure of unity_hz.

### noise

The noise grid has ten points a decade from 1 kHz, so 10 kHz and 1 MHz are grid points and are read by index, without interpolation. The AC sweep that refers the noise to the input uses the same grid.

### tran

Each input is driven through 1 pF, and 1 pF feeds each input back from the output of the other polarity, so the differential output follows the differential source with a gain of one. The paper closes the DC path with a 5 MOhm resistor across each feedback capacitor. Here each input is held by 10 GOhm to an ideal source at vicm minus half the output difference instead, for two reasons. The input common mode then stays at vicm, and the droop of the capacitive gain (10 ms) stays far below the 0.1 % band over the 400 ns window, where 5 MOhm and 1 pF would leave the band within a few nanoseconds.

The source steps by 0.5 V up at 10 ns and down at 410 ns. The output level at the end of each window is taken as settled, and the settling time is the last exit from a band of 0.1 % of the output step about it. The source then steps by 1 V up at 810 ns and down at 1110 ns, and the slew rate is the slope of the output difference from 20 % to 80 % of each step. The bench prints the larger settling time and the smaller slew rate of its two edges. It stops with an error when the two settling steps, or the two slewing steps, of the output miss those of the source by more than 10 % in all, because its bands are taken from the output's own steps. One run takes about 10 s on the extracted netlist on one core.

### mc

The mc bench makes four readings of one mismatch sample.

1. The servo's operating point gives offset_mv, the input difference that balances the outputs.
2. An AC run at 5, 10 and 15 Hz gives gain_db at 10 Hz, signed as in the ac bench.
3. With the servo off, the input difference is swept up and then down over 150 mV about that offset, on a cubic grid that steps by 19 uV at the offset and by 21 mV at the ends. latched is 1 where the mean output of the two sweeps differs by more than 20 mV (hysteresis), or where either sweep fails to run from a negative to a positive output difference. The second condition catches a sweep that starts inside a wide hysteresis. Such a sweep stays on one branch, or follows the unstable middle branch, which falls where a sound transfer rises.
4. With the servo back on, about 9 fC is kicked differentially into the outputs at 10 ns and the open loop runs for 5 us. unstable is 1 where the peak output difference after 2.5 us exceeds the peak from 0.2 to 2.5 us, or exceeds 0.1 V. Each window is longer than a period of the slowest complex pole pair near bound (24), about 2 us at 5 pF, and the absolute level catches an instability that saturates within the first window.

A DC sweep alone can't flag a bistable stage, because a DC solution that starts inside the hysteresis can follow the unstable middle branch, as the servo does in finding 1 of the design review of the architecture. This is why the sweep starts 150 mV out. A pole-zero analysis was not tried, because ngspice's can be unreliable on a large extracted netlist.

One sample takes about 6 s on the extracted netlist on one core (about 1 s for the operating point, 1 s for the AC run, 2 s for both sweeps and 2 s for the transient). At ff_cold and fs_cold the first point of a sweep in every sample converges only through ngspice's transient operating point, and `signoff` notes this. Every such sample still sweeps to both ends and reads latched = 0.

## Results of the sign-off run

The figures below come from `signoff run signoff/pcf_ota.toml` in `bash .ci/run` on a clean clone with two cores (`taskset -c 0,1`), for the sizing that `boxsizer size` wrote (1387 um2 of gate and capacitor area). They are read from the run's spec/values.csv by `python3 scripts/bench_table.py`.

### Rows at every corner

The first five corners are those of the specification and the other six are the crossings that signoff/pcf_ota.toml adds. Each cell is the worst value at that corner, which for phase_margin is the least over the loads of 5 to 50 pF. For a row with no limit, the worst value is the greatest for settling and noise_10k and the least for the others, and the margin is not given.

| row | limit | unit | tt | ss_hot | ff_cold | sf_hot | fs_cold | ss_cold | ff_hot | ss_hot_bcs | ff_cold_wcs | sf_cold | fs_hot | worst | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain | at least 70 | dB | 74.86 | 75.22 | 74.76 | 75.37 | 74.61 | 75.71 | 74.61 | 75.22 | 74.76 | 75.9 | 74.27 | 74.27 | 4.269 |
| gbw | at least 20 | MHz | 31.62 | 26.19 | 36.34 | 27.31 | 34.86 | 34.77 | 27.57 | 26.57 | 35.81 | 36.29 | 26.48 | 26.19 | 6.188 |
| phase_margin | at least 50 | deg | 57.47 | 58.98 | 55.37 | 57.38 | 57.11 | 56.7 | 56.83 | 56.08 | 58.33 | 54.95 | 59.24 | 54.95 | 4.947 |
| supply_current | at most 400 | uA | 321.3 | 320.4 | 322.5 | 321.2 | 321.8 | 319.7 | 321.4 | 320.4 | 322.5 | 320.5 | 322.3 | 322.5 | 77.48 |
| psrr_at_gbw | at least 20 | dB | 42.22 | 41.48 | 42.86 | 42.07 | 42.3 | 41.73 | 42.57 | 41.95 | 42.42 | 42.3 | 42.1 | 41.48 | 21.48 |
| cmrr_dc | at least 90 | dB | 183.4 | 173.5 | 188.8 | 176.5 | 188 | 179.9 | 178.1 | 173.5 | 188.8 | 182.4 | 183 | 173.5 | 83.48 |
| noise_1meg | at most 10 | nV/rtHz | 6.83 | 8.422 | 5.704 | 8.169 | 5.884 | 5.97 | 8.06 | 8.422 | 5.704 | 5.783 | 8.253 | 8.422 | 1.578 |
| gbw_50p | none | MHz | 5.895 | 4.889 | 6.842 | 5.095 | 6.572 | 6.88 | 5.007 | 4.915 | 6.804 | 7.191 | 4.74 | 4.74 |  |
| psrr_dc | none | dB | 128 | 122.8 | 129.9 | 124.8 | 129.5 | 126.1 | 125.6 | 122.8 | 129.9 | 127.6 | 127.8 | 122.8 |  |
| cmrr_at_gbw | none | dB | 67.52 | 63 | 70.15 | 65.47 | 69.01 | 64.98 | 69.06 | 68.56 | 66 | 67.51 | 67.08 | 63 |  |
| noise_10k | none | nV/rtHz | 46.48 | 55.03 | 39.61 | 52.82 | 41.29 | 42.21 | 51.29 | 55.03 | 39.61 | 40.51 | 53.44 | 55.03 |  |
| settling | none | ns | 239.3 | 242.5 | 242 | 238.4 | 242.9 | 242.5 | 236.1 | 238.7 | 244.1 | 240.8 | 237.3 | 244.1 |  |
| slew_rate | none | V/us | 3.028 | 2.978 | 3.07 | 2.999 | 3.05 | 3.022 | 2.998 | 3.014 | 3.04 | 3.043 | 2.994 | 2.978 |  |

The bounding box of the layout is 8068 um2 against at most 12000 um2. The area row has a margin of 3932 um2.

### Mismatch rows

The mismatch rows run 30 samples at each of the five corners of the specification. offset_sigma is the sigma of the 30 samples at tt, as the row defines it.

| corner | mc_latched (samples at 1) | mc_unstable (samples at 1) | mc_gain, least (dB) | offset_sigma (mV) |
|---|---|---|---|---|
| tt | 0 of 30 | 0 of 30 | 72.86 | 1.491 |
| ss_hot | 0 of 30 | 0 of 30 | 73.61 |  |
| ff_cold | 0 of 30 | 0 of 30 | 72.42 |  |
| sf_hot | 0 of 30 | 0 of 30 | 73.75 |  |
| fs_cold | 0 of 30 | 0 of 30 | 72.29 |  |

Every sample at every corner holds mc_latched, mc_unstable and mc_gain (at least 60 dB, least 72.29 dB at fs_cold). offset_sigma is 1.491 mV against at most 3 mV.

## Cross-checks

Each kind of figure that `signoff` does not re-simulate is compared once with a hand calculation or a second simulation. The hand figures use the operating point of the schematic at tt, held balanced by the servo, and the equations of the PCF paper. They are compared with the same bench run on the schematic netlist at tt, so that the comparison does not depend on the parasitics. The tolerance of each comparison is tight enough to fail on a factor of 2 or on a swapped sense.

| figure | hand or second simulation | bench on the schematic at tt | bench on the extracted netlist at tt | tolerance | test |
|---|---|---|---|---|---|
| vn_1meg_nv | 6.71 nV/rtHz | 7.02 nV/rtHz | 6.83 nV/rtHz | 20 % | `test_noise_against_pair_and_loads` |
| slew_vus | 3.19 V/us | 3.10 V/us | 3.03 V/us | 20 % | `test_slew_against_second_stage_current` |
| cmrr_db | 182.20 dB | 182.31 dB | 183.4 dB | 3 dB | `test_cmrr_against_equation_5` |
| psrr_dc_db | 129.27 dB | 128.16 dB | 128.0 dB | 3 dB | `test_psrr_against_equation_7` |
| offset sigma | 1.427 mV (Pelgrom), 1.386 mV (30 samples of the schematic) | | 1.491 mV (30 samples) | 35 % | `test_offset_sigma_against_pelgrom` |

The tests are in tests/test_pcf_crosscheck.py and print their figures as they run. They need the schematic netlist, so run `make netlist` first. The hand figures are as follows.

- Noise at 1 MHz is 2 (S1 + S3a + S3b)/gm1², where each drain noise S is 4kT gamma gm plus the flicker density of the kit's PSP model at 1 MHz. Gamma is read from the model's own drain noise and is 0.84 to 0.85 for M1, M3a and M3b. The flicker density is the model's value at 1 Hz over f to the power efo of each model (1.152 for the PMOS, 1.0 for the NMOS, from the kit's parameter library). The thermal part alone gives 5.12 nV/rtHz and the flicker noise raises it to 6.71 nV/rtHz. The second stage is left out. Taking the flicker noise as 1/f read 30 % high for an earlier sizing, which is why the exponent is read from the kit.
- The slew rate is the current of Mt2 (20.0 uA) over the capacitance of one output, which is CL, C2 (0.489 pF from the gate and junction capacitances of M9a, M10b, M9b and M7), Cc (0.231 pF) and the 1 pF feedback capacitor in series with the input (0.563 pF), 6.28 pF in all. The differential output moves at this rate, because the rising output gains half the tail current and the falling output loses half.
- CMRR follows (3) over (5). In (5), gm3a + gm3b and gm9a + gm9b stand for 2 gm3a and 2 gm9a, because the cross-coupled device conducts like a diode for common mode, and the loads of this design are not equal. The differential gain uses R1 from (1) and R2 from (2).
- PSRR+ follows (7) as the differential gain over the supply gain. The second term of (6) does not hold for this design, because the bias of Mt1, Mt2 and the cascode follows VDD through MB1. The supply instead reaches the outputs through the output conductance of Mt2, less the share that M5 takes back through its body, and (6) becomes gds,t2 (1 - gmb5/gm5) / (2 (gm9a + gm9b + gds9a + gds9b)).
- The Pelgrom estimate takes delvto and factuo of sg13g2_moshv_mismatch.lib over the square root of W L for each pair, refers the loads to the input through gm3/gm1 and the second stage through gm1 R1, and adds the current factor through I/gm. The first-stage loads give 0.93 mV (M3a, M4a) and 0.88 mV (M3b, M4b), the input pair 0.61 mV, and M5 and M6 0.13 mV. The second simulation runs 30 seeds of the operating point on the schematic with the kit's length and width mismatch set to zero.

The kit's length and width mismatch (3 nm each) is drawn once for each instance and does not scale with area. The schematic has one instance for each device, where the extracted netlist has one for each finger, so on the schematic this term adds to the offset sigma. That is why the second simulation leaves it out and why the signed-off sigma is taken from the extracted netlist only.

The hand figures above were printed by `python3 -m pytest -q -s tests/test_pcf_crosscheck.py` on the schematic netlist of the same sizing.

### latched and unstable on macromodels

The mc bench is tested on a macromodel of the PCF loop (tests/cases/macromodel/pcf_loop.sp) with the structure of Fig. 5: gm1 into R1 and C1 at N1 and N2, gm5 into R2 and C2 at the outputs, and Cc from each first-stage output to the output of the same polarity. A cross-coupled negative conductance gx, saturating at a current ix, makes the first stage bistable when gx exceeds 1/R1. The output currents saturate, so that the sweeps stay bounded and the tran bench can slew. The tests are in tests/test_pcf_benches.py.

| case | what it is | latched | unstable | gain_db |
|---|---|---|---|---|
| sound | gm5R1 = 4, bound (24) met at 5 pF | 0 | 0 | +81.6 |
| bistable | R1 = -16 kOhm | 1 | 1 | -81.6 |
| bistable_narrow | bistable with a narrow hysteresis (ix = 0.3 uA) | 1 | 1 | -100 |
| bistable_wide | bistable with a hysteresis wider than the sweep (ix = 1 mA) | 1 | 1 | -81.6 |
| unstable | gm5R1 = 10, alpha below zero, R1 positive | 0 | 1 | +89.5 |
| gx = 59 uS | just short of the sign change of R1 (1/R1 = 62.5 uS) | 0 | | |
| gx = 66 uS | just past it | 1 | | |
| R1 = 24 kOhm | bound (24) met by 0.3 | | 0 | |
| R1 = 26.5 kOhm | bound (24) missed by 0.3 | | 1 | |

The unstable case is finding 2 of the design review of the architecture. Its DC sweep is monotonic and its gain is positive, so only the kick flags it. The bistable cases are finding 1, and their gain reads negative as well.

The same file tests the other benches on the macromodel. cmrr, psrr and noise are compared with a nodal solution of the macromodel in numpy within 0.2 dB and 2 %. The tran bench is run on two cases whose output current is limited to 40 uA on one edge and 80 uA on the other, in both orders, and must report the slower edge of each figure. The tran bench must stop at its 10 % guard on a single-pole macromodel with a DC gain of 30 and measure one with a DC gain of 50. A macromodel that never reaches unity gain makes the cmrr, psrr and tran benches fail, and a netlist without pcf_ota makes the mc bench fail.

## Run time and verdict

The whole `bash .ci/run` took 29 min 19 s on two cores, of which the signoff run spent 1138 s on the benches. The run ran 55 ac, 11 op, 11 cmrr, 22 psrr, 11 noise, 11 tran and 150 mc runs, and the mc runs took most of the time. Its verdict was SIGNOFF PASS, with every row of the specification met at every corner and in every sample, and both planted faults caught.
