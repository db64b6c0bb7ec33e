# pcf_ota sizing

`boxsizer size designs/pcf_ota/spec.toml` finds the pcf_ota with the least gate and capacitor area that meets every binding row of the specification at every corner, and writes it to a sizing file. `make size` runs it into build/pcf_ota/sizing.toml, and `make views` copies that file to designs/pcf_ota/sizing.toml, from which the schematic and the layout are drawn. signoff holds the committed sizing to the one that CI builds from source.

## Input

designs/pcf_ota/spec.toml names the specification and the signoff configuration, and the tool reads the rows, loads and corners from them. The rest of the file holds the tool's own settings.

| field | value | meaning |
|---|---|---|
| limits, config | signoff/pcf_ota.limits.toml, signoff/pcf_ota.toml | binding rows, the loads of the phase-margin row, the five corners and the six crossings |
| tables | build/tables | device tables of every corner (doc/tables.md) |
| bias.ibias_ua | 10 | reference current |
| guard | 3 dB, 0.2, 5 degrees, 0.05 | guard bands on gain, GBW, phase margin and supply current for wiring and extraction |
| design.saturation_margin_v | 0.1 V | least VDS less VDSAT of every device at every corner |
| design.mismatch_sigma | 4.5 | sigma of the gm3 and gm9 differences under which 1/R1 and 1/R2 must stay positive |
| design.cap_bottom_fraction | 0.004 | bottom-plate capacitance of each Cc at the outputs, as a share of Cc |
| design.wire_n1_ff, wire_n3_ff, wire_out_ff | 100, 40 and 190 fF | wiring capacitance of N1, of the cascode node and of each output |
| layout | designs/pcf_ota/layout.tcl, 10 um, 2 | layout script whose bus rules set the least finger width of each row, the widest finger, and the least number of fingers of the input pair |
| search | seed 1, 40 generations, population 8 per variable, 160 polish iterations | the search, stopped by count |
| start | the hand sizing | the start of the search |

A missing or garbled field stops the tool with an error that names the file and the field.

## Method

The search has 19 variables: the length and width of each matched group, the width ratio of each load pair (M3b over M3a, M9b over M9a), the length and finger width of the mirrors, the side of the two square Cc, and the finger counts of the first- and second-stage tails, which set their currents in steps of the 10 uA reference. Finger and unit counts follow from each width. Each finger is near the 5 um width of the tables, no wider than 10 um and no narrower than the buses of its row need. The two halves of a load pair share one finger count, and every width and length lies on a 10 nm grid. This is coarser than the kit's 5 nm drawing grid, because Magic's device generators draw on 10 nm: the 6.965 um fingers of the hand sizing were 6.97 um wide in its extracted netlist.

For every candidate and corner, the tool solves the balanced operating point from the tables, with each device at its own finger width, and builds the small-signal values of the equations. The wiring capacitances of spec.toml are added to C1, C3 and C2. It then holds these constraints:

- the signed DC gain (3) at least 73 dB, GBW at 5 pF at least 24 MHz, and the phase margin at each of 5, 10, 20, 30 and 50 pF at least 55 degrees, from (16) with the cascode node and the transconductance delays of M1, M5 and M7 (doc/equations.md);
- the supply current, reference included, at most 380 uA;
- VDS at least 0.1 V above VDSAT in every device;
- 1/R1 and 1/R2 positive when each gm difference moves by 4.5 sigma of the kit's mismatch, with the outputs balanced;
- bound (24) at 5 pF with the largest R1 of that mismatch;
- every bias inside the tables, and every finger within the rows' limits;
- the bounding box of the layout, estimated from the rows that the layout script will draw, at most 11400 um2 (5 % below the limit, for the error of the estimate).

The objective is the summed gate area of all devices and their row-end dummies, plus the area of both Cc. scipy's differential evolution searches for 40 generations from a population spread around the start (within a factor 1.65 of each width and length), because a population drawn over the whole box is almost all infeasible. SLSQP then polishes the continuous variables in rounds, each in a box around the last sizing that held on the grid, with the finger counts fixed, finite-difference gradients and a slack of 0.05 kept on every constraint. Off the grid, the gain and the mismatch limits are each held half a grid step of both load halves apart, so that a grid point always lies between them. After each round, the load halves are moved by up to four grid steps each, and the combination with the most slack is kept. The polish stops after eight rounds or when a round gains no area. When no sizing meets every constraint, the tool prints the constraints of the closest candidate with the least slack and exits with 1.

## Result

The committed sizing has a first stage of 280 uA, a second stage of 20 uA and Cc of 12.35 x 12.35 um. It needs 1387 um2 of gate and capacitor area, against 3215 um2 for the hand sizing in the same measure, and its layout is 87.74 x 90.86 um (7972 um2 as the layout script prints it, 8068 um2 as signoff measures the area row), against 10474 um2 for the hand sizing. These figures are from `make size` and `make views` on this machine, the area as the sizing file prints it and the outline as the layout script prints it.

| group | W (um) | L (um) | fingers | units |
|---|---|---|---|---|
| pair | 197.6 | 0.55 | 40 | 4 |
| load1a | 6.0 | 0.92 | 2 | 2 |
| load1b | 5.2 | 0.92 | 2 | 2 |
| driver | 6.86 | 0.59 | 2 | 2 |
| cascode | 48.5 | 0.46 | 10 | 2 |
| load2a | 6.62 | 12.16 | 2 | 2 |
| load2b | 6.54 | 12.16 | 2 | 2 |
| tail1 | 197.12 | 0.91 | 28 | 7 |
| tail2 | 14.08 | 0.91 | 2 | 1 |
| ref, casbias | 7.04 | 0.91 | 1 | 1 |
| casdiode | 60.24 | 0.62 | 12 | 1 |

The least predicted phase margin with wiring is 55.8 degrees at sf_cold with 5 pF, on the 55 degrees that the guard band leaves, and `signoff sim signoff/pcf_ota.toml ac --corner sf_cold` read 54.9 degrees there on the extracted netlist. The second stage runs at 10 uA a side, because no binding row asks for slew rate.

## Predicted against simulated

The sizing file holds two sets of predictions: [schematic] leaves the wiring out and [predicted] adds it, and the tool holds its constraints on the second. The table sets the first beside the schematic simulation of the ac and op benches (`signoff sim signoff/pcf_ota.toml ac --corner X --schematic`), and the second beside the extracted figures of the CI run (`bash .ci/run` on a clean clone with two cores, which ended in SIGNOFF PASS). `python3 scripts/sizing_table.py`, run in that clone after CI, wrote it.

| corner | figure | predicted without wiring | schematic | predicted with wiring | extracted |
|---|---|---|---|---|---|
| tt | DC gain (dB) | 74.82 | 74.84 | 74.82 | 74.86 |
| tt | GBW at 5 pF (MHz) | 38.32 | 38.31 | 32.58 | 31.62 |
| tt | PM at 5 pF (deg) | 66.55 | 66.56 | 58.54 | 57.47 |
| tt | PM at 10 pF (deg) | 69.65 | 69.68 | 62.25 | 60.94 |
| tt | PM at 20 pF (deg) | 75.68 | 75.79 | 69.42 | 68.10 |
| tt | PM at 30 pF (deg) | 79.36 | 79.58 | 74.19 | 73.10 |
| tt | PM at 50 pF (deg) | 83.16 | 83.61 | 79.51 | 78.95 |
| tt | supply current (uA) | 320.9 | 320.9 | 320.9 | 321.3 |
| ss_hot | DC gain (dB) | 75.19 | 75.22 | 75.19 | 75.22 |
| ss_hot | GBW at 5 pF (MHz) | 31.80 | 31.79 | 27.04 | 26.19 |
| ss_hot | PM at 5 pF (deg) | 67.94 | 67.89 | 60.22 | 58.98 |
| ss_hot | PM at 10 pF (deg) | 70.29 | 70.28 | 63.15 | 61.74 |
| ss_hot | PM at 20 pF (deg) | 75.79 | 75.91 | 69.73 | 68.37 |
| ss_hot | PM at 30 pF (deg) | 79.35 | 79.61 | 74.29 | 73.20 |
| ss_hot | PM at 50 pF (deg) | 83.10 | 83.65 | 79.50 | 79.01 |
| ss_hot | supply current (uA) | 320.0 | 320.0 | 320.0 | 320.4 |
| ff_cold | DC gain (dB) | 74.73 | 74.73 | 74.73 | 74.76 |
| ff_cold | GBW at 5 pF (MHz) | 44.02 | 43.99 | 37.41 | 36.34 |
| ff_cold | PM at 5 pF (deg) | 64.43 | 64.53 | 56.17 | 55.37 |
| ff_cold | PM at 10 pF (deg) | 68.29 | 68.39 | 60.62 | 59.49 |
| ff_cold | PM at 20 pF (deg) | 74.92 | 75.07 | 68.42 | 67.20 |
| ff_cold | PM at 30 pF (deg) | 78.85 | 79.08 | 73.47 | 72.44 |
| ff_cold | PM at 50 pF (deg) | 82.85 | 83.26 | 79.05 | 78.49 |
| ff_cold | supply current (uA) | 322.0 | 322.0 | 322.0 | 322.5 |
| sf_hot | DC gain (dB) | 75.37 | 75.36 | 75.37 | 75.37 |
| sf_hot | GBW at 5 pF (MHz) | 33.20 | 33.12 | 28.21 | 27.31 |
| sf_hot | PM at 5 pF (deg) | 66.45 | 66.47 | 58.40 | 57.38 |
| sf_hot | PM at 10 pF (deg) | 69.51 | 69.58 | 62.08 | 60.84 |
| sf_hot | PM at 20 pF (deg) | 75.54 | 75.71 | 69.25 | 68.04 |
| sf_hot | PM at 30 pF (deg) | 79.24 | 79.55 | 74.04 | 73.07 |
| sf_hot | PM at 50 pF (deg) | 83.07 | 83.65 | 79.39 | 78.99 |
| sf_hot | supply current (uA) | 320.8 | 320.8 | 320.8 | 321.2 |
| fs_cold | DC gain (dB) | 74.56 | 74.59 | 74.56 | 74.61 |
| fs_cold | GBW at 5 pF (MHz) | 42.20 | 42.24 | 35.88 | 34.86 |
| fs_cold | PM at 5 pF (deg) | 66.07 | 66.12 | 58.11 | 57.11 |
| fs_cold | PM at 10 pF (deg) | 69.12 | 69.18 | 61.75 | 60.47 |
| fs_cold | PM at 20 pF (deg) | 75.19 | 75.31 | 68.91 | 67.57 |
| fs_cold | PM at 30 pF (deg) | 78.95 | 79.16 | 73.73 | 72.59 |
| fs_cold | PM at 50 pF (deg) | 82.87 | 83.27 | 79.16 | 78.51 |
| fs_cold | supply current (uA) | 321.3 | 321.3 | 321.3 | 321.8 |
| ss_cold | DC gain (dB) | 75.63 | 75.69 | 75.63 | 75.71 |
| ss_cold | GBW at 5 pF (MHz) | 42.20 | 42.26 | 35.80 | 34.77 |
| ss_cold | PM at 5 pF (deg) | 65.45 | 65.30 | 57.89 | 56.70 |
| ss_cold | PM at 10 pF (deg) | 67.40 | 67.28 | 60.34 | 58.93 |
| ss_cold | PM at 20 pF (deg) | 72.99 | 72.96 | 66.73 | 65.25 |
| ss_cold | PM at 30 pF (deg) | 76.93 | 77.01 | 71.52 | 70.20 |
| ss_cold | PM at 50 pF (deg) | 81.35 | 81.68 | 77.34 | 76.50 |
| ss_cold | supply current (uA) | 319.2 | 319.2 | 319.2 | 319.7 |
| ff_hot | DC gain (dB) | 74.62 | 74.60 | 74.62 | 74.61 |
| ff_hot | GBW at 5 pF (MHz) | 33.42 | 33.32 | 28.47 | 27.57 |
| ff_hot | PM at 5 pF (deg) | 66.17 | 66.25 | 57.79 | 56.83 |
| ff_hot | PM at 10 pF (deg) | 70.16 | 70.27 | 62.48 | 61.27 |
| ff_hot | PM at 20 pF (deg) | 76.57 | 76.77 | 70.26 | 69.09 |
| ff_hot | PM at 30 pF (deg) | 80.19 | 80.51 | 75.09 | 74.18 |
| ff_hot | PM at 50 pF (deg) | 83.77 | 84.33 | 80.25 | 79.90 |
| ff_hot | supply current (uA) | 321.0 | 321.1 | 321.0 | 321.4 |
| ss_hot_bcs | DC gain (dB) | 75.19 | 75.22 | 75.19 | 75.22 |
| ss_hot_bcs | GBW at 5 pF (MHz) | 32.36 | 32.33 | 27.49 | 26.57 |
| ss_hot_bcs | PM at 5 pF (deg) | 65.72 | 65.70 | 57.36 | 56.08 |
| ss_hot_bcs | PM at 10 pF (deg) | 69.51 | 69.51 | 61.80 | 60.29 |
| ss_hot_bcs | PM at 20 pF (deg) | 75.93 | 76.04 | 69.50 | 68.04 |
| ss_hot_bcs | PM at 30 pF (deg) | 79.66 | 79.92 | 74.40 | 73.24 |
| ss_hot_bcs | PM at 50 pF (deg) | 83.40 | 83.95 | 79.74 | 79.21 |
| ss_hot_bcs | supply current (uA) | 320.0 | 320.0 | 320.0 | 320.4 |
| ff_cold_wcs | DC gain (dB) | 74.73 | 74.73 | 74.73 | 74.76 |
| ff_cold_wcs | GBW at 5 pF (MHz) | 43.22 | 43.22 | 36.78 | 35.81 |
| ff_cold_wcs | PM at 5 pF (deg) | 66.76 | 66.81 | 59.13 | 58.33 |
| ff_cold_wcs | PM at 10 pF (deg) | 69.14 | 69.23 | 62.05 | 61.00 |
| ff_cold_wcs | PM at 20 pF (deg) | 74.79 | 74.95 | 68.68 | 67.55 |
| ff_cold_wcs | PM at 30 pF (deg) | 78.52 | 78.75 | 73.36 | 72.40 |
| ff_cold_wcs | PM at 50 pF (deg) | 82.52 | 82.93 | 78.80 | 78.26 |
| ff_cold_wcs | supply current (uA) | 322.0 | 322.0 | 322.0 | 322.5 |
| sf_cold | DC gain (dB) | 75.87 | 75.88 | 75.87 | 75.90 |
| sf_cold | GBW at 5 pF (MHz) | 44.14 | 44.09 | 37.41 | 36.29 |
| sf_cold | PM at 5 pF (deg) | 63.66 | 63.70 | 55.80 | 54.95 |
| sf_cold | PM at 10 pF (deg) | 66.35 | 66.41 | 59.01 | 57.87 |
| sf_cold | PM at 20 pF (deg) | 72.55 | 72.66 | 66.04 | 64.78 |
| sf_cold | PM at 30 pF (deg) | 76.70 | 76.90 | 71.10 | 69.97 |
| sf_cold | PM at 50 pF (deg) | 81.26 | 81.66 | 77.12 | 76.43 |
| sf_cold | supply current (uA) | 319.9 | 319.9 | 319.9 | 320.5 |
| fs_hot | DC gain (dB) | 74.23 | 74.26 | 74.23 | 74.27 |
| fs_hot | GBW at 5 pF (MHz) | 32.00 | 32.03 | 27.27 | 26.48 |
| fs_hot | PM at 5 pF (deg) | 68.56 | 68.56 | 60.44 | 59.24 |
| fs_hot | PM at 10 pF (deg) | 71.85 | 71.88 | 64.44 | 63.03 |
| fs_hot | PM at 20 pF (deg) | 77.63 | 77.77 | 71.59 | 70.27 |
| fs_hot | PM at 30 pF (deg) | 80.95 | 81.22 | 76.09 | 75.08 |
| fs_hot | PM at 50 pF (deg) | 84.25 | 84.78 | 80.91 | 80.50 |
| fs_hot | supply current (uA) | 321.9 | 321.9 | 321.9 | 322.3 |

Without wiring, the predictions lie within 0.02 dB of gain, 0.03 % of GBW and 0.45 degrees of phase margin of the schematic simulation at tt, and within 0.06 dB, 0.3 % and 0.6 degrees at every other corner. With wiring, they lie within 0.08 dB, 3.5 % of GBW and 1.5 degrees of the extracted figures. GBW and margin come out 2.7 to 3.5 % and 0.35 to 1.5 degrees above the extracted ones, which the guard bands of 20 % and 5 degrees cover. The supply current agrees within 0.2 % in both.

Three parts of the model were added after predictions missed.

- The first trial sizings read 3.2 to 3.8 degrees less phase margin in simulation than predicted. Fed with the device values of the simulated operating point, (16) reproduced the simulation, so the error lay in the values. The gm of the narrow load half M3b (2.15 um fingers) was 3 % low in the tables, which moved R1 by 10 % and gm5R1 from 2.21 to 2.40. The tables now correct ID, gm and gds for the finger width (doc/tables.md, section "Finger width"). The transconductance delays of M1, M5 and M7 account for the rest (doc/equations.md).
- The first generated sizing (710 um2 of gate and capacitor area, a layout of 6904 um2, a second stage of 20 uA and Cc of 8 x 8 um) met every row on its schematic, but an earlier CI run read 46.3 degrees of margin at sf_cold and 46.8 at ss_cold after extraction, against 50. Its extracted netlist held 81, 31 and 154 fF of wire on N1, N3 and each output, against 74, 20 and 396 fF of device capacitance. With these added, (16) read 37.7 MHz and 49.2 degrees at tt against 37.7 MHz and 50.2 degrees extracted. The tool now adds the wiring capacitances of spec.toml, a quarter above these values.
- The next sizing drew a layout of 12130 um2, over the area limit, because nothing held the outline. The tool now estimates the outline from the rows of the layout script and holds it 5 % below the limit.

## Benchmark

The run below had no ngspice on its PATH, so any ngspice run would have stopped it with "ngspice is not on PATH". It ran on one core with the tables already built, and wrote a file identical to the committed sizing.

```
mkdir -p build/nopath
python=$(python3 -c 'import sys; print(sys.executable)')
env -i HOME=$(mktemp -d) PDK_ROOT=$PDK_ROOT PATH=$PWD/build/nopath /usr/bin/taskset -c 4 /usr/bin/time -v \
    $python -m boxsizer.cli size designs/pcf_ota/spec.toml -o build/size_bench.toml
```

| figure | value |
|---|---|
| wall time | 3 min 23.9 s |
| peak memory | 7.42 GB |
| candidates evaluated | 6232 |
| ngspice runs | 0 |

Most of the memory holds the nine table sets in double precision with their width corrections. The tables themselves take 4.5 minutes on two cores (doc/tables.md) and are not counted here.

The result does not depend on the number of cores. Two runs on one core and on three cores wrote identical files, and the sizing that CI built on two cores equalled the committed one (signoff's rebuilt check), because the tool fixes the BLAS library to one thread and one kernel before numpy loads. Before that, a run with eight cores of threaded BLAS took another path in its third polish round and wrote another sizing.
