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

The objective is the summed gate area of all devices and their row-end dummies, plus the area of both Cc. scipy's differential evolution searches for 40 generations from a population spread around the start (within a factor 1.65 of each width and length), because a population drawn over the whole box is almost all infeasible. SLSQP then polishes the continuous variables in rounds, each in a box around the last sizing that held on the grid, with the finger counts fixed and finite-difference gradients. Every constraint keeps a slack of 0.05, or the slack that it has at the start of the round where that is less, so that SLSQP never has to give up area to buy margin first. Off the grid, the gain and the mismatch limits are each held half a grid step of both load halves apart, so that a grid point always lies between them. After each round, the load halves are moved by up to four grid steps each, and of the combinations that meet every constraint the one with the least area is kept (the most slack breaks a tie). The polish stops after eight rounds or when a round gains no area. When no sizing meets every constraint, the tool prints the constraints of the closest candidate with the least slack and exits with 1.

## Result

The committed sizing has a first stage of 280 uA, a second stage of 20 uA and Cc of 8 x 8 um, the smallest side that the search allows. It needs 806 um2 of gate and capacitor area, against 1387 um2 for the sizing that the tool wrote before the polish was changed and 3215 um2 for the hand sizing in the same measure. Its layout is 110.78 x 85.05 um (9422 um2 as the layout script prints it, 9528 um2 as signoff measures the area row), against 8068 um2 for the 1387 um2 sizing and 10474 um2 for the hand sizing. The bounding box grew although the gate area fell, because the loads M9 and M10 now have the longest channel that the tables hold (16 um) and their rows set the width of the block. The objective is the gate and capacitor area, and the outline is only held below the area limit. These figures are from `make size`, `make views` and `make signoff` on this machine at commit 7683d4c, the area as the sizing file prints it and the outline as the layout script prints it.

| group | W (um) | L (um) | fingers | units |
|---|---|---|---|---|
| pair | 157.12 | 0.40 | 32 | 4 |
| load1a | 5.62 | 0.85 | 2 | 2 |
| load1b | 4.2 | 0.85 | 2 | 2 |
| driver | 14.46 | 0.40 | 2 | 2 |
| cascode | 19.88 | 0.40 | 4 | 2 |
| load2a | 4.28 | 16.0 | 2 | 2 |
| load2b | 4.22 | 16.0 | 2 | 2 |
| tail1 | 92.68 | 0.45 | 28 | 7 |
| tail2 | 6.62 | 0.45 | 2 | 1 |
| ref, casbias | 3.31 | 0.45 | 1 | 1 |
| casdiode | 24.7 | 0.45 | 5 | 1 |

The least predicted phase margin with wiring is 55.8 degrees at sf_cold with 5 pF, on the 55 degrees that the guard band leaves, and the `signoff run` of the committed sizing read 56.4 degrees there on the extracted netlist. The least extracted GBW is 33.2 MHz (ss_hot) and the least DC gain 74.5 dB (fs_hot). The second stage runs at 10 uA a side, because no binding row asks for slew rate.

## Predicted against simulated

The sizing file holds two sets of predictions: [schematic] leaves the wiring out and [predicted] adds it, and the tool holds its constraints on the second. The table sets the first beside the schematic simulation of the ac and op benches (`signoff sim signoff/pcf_ota.toml ac --corner X --schematic`), and the second beside the extracted figures of the `make signoff` run of the committed sizing on this machine at commit 7683d4c, which ended in SIGNOFF PASS. `python3 scripts/sizing_table.py` wrote it after that run.

| corner | figure | predicted without wiring | schematic | predicted with wiring | extracted |
|---|---|---|---|---|---|
| tt | DC gain (dB) | 74.86 | 74.86 | 74.86 | 74.89 |
| tt | GBW at 5 pF (MHz) | 45.60 | 45.41 | 40.19 | 39.63 |
| tt | PM at 5 pF (deg) | 71.64 | 71.53 | 60.39 | 60.79 |
| tt | PM at 10 pF (deg) | 79.04 | 79.03 | 70.76 | 70.80 |
| tt | PM at 20 pF (deg) | 84.14 | 84.29 | 79.16 | 79.24 |
| tt | PM at 30 pF (deg) | 86.03 | 86.33 | 82.55 | 82.77 |
| tt | PM at 50 pF (deg) | 87.60 | 88.14 | 85.45 | 85.94 |
| tt | supply current (uA) | 324.7 | 324.7 | 324.7 | 324.7 |
| ss_hot | DC gain (dB) | 75.54 | 75.52 | 75.54 | 75.54 |
| ss_hot | GBW at 5 pF (MHz) | 38.50 | 38.26 | 33.84 | 33.21 |
| ss_hot | PM at 5 pF (deg) | 71.86 | 71.79 | 60.73 | 61.02 |
| ss_hot | PM at 10 pF (deg) | 79.01 | 79.06 | 70.74 | 70.72 |
| ss_hot | PM at 20 pF (deg) | 84.09 | 84.33 | 79.06 | 79.15 |
| ss_hot | PM at 30 pF (deg) | 85.99 | 86.40 | 82.47 | 82.75 |
| ss_hot | PM at 50 pF (deg) | 87.57 | 88.29 | 85.39 | 86.03 |
| ss_hot | supply current (uA) | 321.3 | 321.3 | 321.3 | 321.3 |
| ff_cold | DC gain (dB) | 74.57 | 74.57 | 74.57 | 74.61 |
| ff_cold | GBW at 5 pF (MHz) | 53.12 | 52.94 | 46.63 | 46.06 |
| ff_cold | PM at 5 pF (deg) | 69.77 | 69.65 | 58.20 | 58.84 |
| ff_cold | PM at 10 pF (deg) | 77.87 | 77.84 | 69.20 | 69.37 |
| ff_cold | PM at 20 pF (deg) | 83.50 | 83.61 | 78.22 | 78.32 |
| ff_cold | PM at 30 pF (deg) | 85.59 | 85.82 | 81.89 | 82.09 |
| ff_cold | PM at 50 pF (deg) | 87.33 | 87.77 | 85.04 | 85.45 |
| ff_cold | supply current (uA) | 329.4 | 329.4 | 329.4 | 329.5 |
| sf_hot | DC gain (dB) | 75.42 | 75.39 | 75.42 | 75.41 |
| sf_hot | GBW at 5 pF (MHz) | 40.19 | 39.93 | 35.35 | 34.74 |
| sf_hot | PM at 5 pF (deg) | 71.38 | 71.33 | 60.01 | 60.55 |
| sf_hot | PM at 10 pF (deg) | 78.83 | 78.88 | 70.42 | 70.58 |
| sf_hot | PM at 20 pF (deg) | 84.01 | 84.24 | 78.93 | 79.12 |
| sf_hot | PM at 30 pF (deg) | 85.95 | 86.33 | 82.39 | 82.72 |
| sf_hot | PM at 50 pF (deg) | 87.55 | 88.22 | 85.34 | 85.99 |
| sf_hot | supply current (uA) | 324.4 | 324.4 | 324.4 | 324.3 |
| fs_cold | DC gain (dB) | 74.48 | 74.50 | 74.48 | 74.55 |
| fs_cold | GBW at 5 pF (MHz) | 50.74 | 50.66 | 44.52 | 43.99 |
| fs_cold | PM at 5 pF (deg) | 70.38 | 70.21 | 59.03 | 59.38 |
| fs_cold | PM at 10 pF (deg) | 78.14 | 78.07 | 69.61 | 69.55 |
| fs_cold | PM at 20 pF (deg) | 83.62 | 83.71 | 78.40 | 78.37 |
| fs_cold | PM at 30 pF (deg) | 85.67 | 85.90 | 82.01 | 82.12 |
| fs_cold | PM at 50 pF (deg) | 87.38 | 87.83 | 85.11 | 85.48 |
| fs_cold | supply current (uA) | 326.2 | 326.2 | 326.2 | 326.2 |
| ss_cold | DC gain (dB) | 75.77 | 75.71 | 75.77 | 75.75 |
| ss_cold | GBW at 5 pF (MHz) | 51.80 | 51.26 | 44.91 | 43.93 |
| ss_cold | PM at 5 pF (deg) | 67.89 | 67.93 | 56.56 | 57.09 |
| ss_cold | PM at 10 pF (deg) | 76.06 | 76.13 | 67.05 | 67.12 |
| ss_cold | PM at 20 pF (deg) | 82.33 | 82.53 | 76.56 | 76.59 |
| ss_cold | PM at 30 pF (deg) | 84.77 | 85.08 | 80.65 | 80.81 |
| ss_cold | PM at 50 pF (deg) | 86.83 | 87.36 | 84.25 | 84.67 |
| ss_cold | supply current (uA) | 318.3 | 318.3 | 318.3 | 318.3 |
| ff_hot | DC gain (dB) | 74.65 | 74.63 | 74.65 | 74.65 |
| ff_hot | GBW at 5 pF (MHz) | 39.97 | 39.72 | 35.38 | 34.81 |
| ff_hot | PM at 5 pF (deg) | 72.04 | 72.01 | 60.66 | 61.29 |
| ff_hot | PM at 10 pF (deg) | 79.43 | 79.49 | 71.23 | 71.46 |
| ff_hot | PM at 20 pF (deg) | 84.38 | 84.60 | 79.51 | 79.74 |
| ff_hot | PM at 30 pF (deg) | 86.20 | 86.56 | 82.81 | 83.16 |
| ff_hot | PM at 50 pF (deg) | 87.70 | 88.33 | 85.61 | 86.24 |
| ff_hot | supply current (uA) | 325.5 | 325.5 | 325.5 | 325.5 |
| ss_hot_bcs | DC gain (dB) | 75.54 | 75.52 | 75.54 | 75.54 |
| ss_hot_bcs | GBW at 5 pF (MHz) | 38.94 | 38.68 | 34.30 | 33.63 |
| ss_hot_bcs | PM at 5 pF (deg) | 71.45 | 71.38 | 59.91 | 60.21 |
| ss_hot_bcs | PM at 10 pF (deg) | 79.01 | 79.05 | 70.56 | 70.53 |
| ss_hot_bcs | PM at 20 pF (deg) | 84.14 | 84.38 | 79.08 | 79.16 |
| ss_hot_bcs | PM at 30 pF (deg) | 86.04 | 86.44 | 82.50 | 82.78 |
| ss_hot_bcs | PM at 50 pF (deg) | 87.60 | 88.31 | 85.42 | 86.05 |
| ss_hot_bcs | supply current (uA) | 321.3 | 321.3 | 321.3 | 321.3 |
| ff_cold_wcs | DC gain (dB) | 74.57 | 74.57 | 74.57 | 74.61 |
| ff_cold_wcs | GBW at 5 pF (MHz) | 52.46 | 52.30 | 45.98 | 45.46 |
| ff_cold_wcs | PM at 5 pF (deg) | 70.18 | 70.07 | 59.04 | 59.66 |
| ff_cold_wcs | PM at 10 pF (deg) | 77.85 | 77.82 | 69.38 | 69.55 |
| ff_cold_wcs | PM at 20 pF (deg) | 83.42 | 83.53 | 78.18 | 78.29 |
| ff_cold_wcs | PM at 30 pF (deg) | 85.53 | 85.76 | 81.84 | 82.05 |
| ff_cold_wcs | PM at 50 pF (deg) | 87.29 | 87.73 | 85.00 | 85.42 |
| ff_cold_wcs | supply current (uA) | 329.4 | 329.4 | 329.4 | 329.5 |
| sf_cold | DC gain (dB) | 75.87 | 75.83 | 75.87 | 75.87 |
| sf_cold | GBW at 5 pF (MHz) | 54.20 | 53.75 | 46.99 | 46.13 |
| sf_cold | PM at 5 pF (deg) | 67.34 | 67.30 | 55.76 | 56.45 |
| sf_cold | PM at 10 pF (deg) | 75.85 | 75.87 | 66.69 | 66.86 |
| sf_cold | PM at 20 pF (deg) | 82.26 | 82.41 | 76.40 | 76.50 |
| sf_cold | PM at 30 pF (deg) | 84.73 | 85.00 | 80.56 | 80.76 |
| sf_cold | PM at 50 pF (deg) | 86.80 | 87.30 | 84.20 | 84.64 |
| sf_cold | supply current (uA) | 321.4 | 321.4 | 321.4 | 321.4 |
| fs_hot | DC gain (dB) | 74.46 | 74.47 | 74.46 | 74.50 |
| fs_hot | GBW at 5 pF (MHz) | 38.05 | 37.98 | 33.81 | 33.39 |
| fs_hot | PM at 5 pF (deg) | 73.74 | 73.62 | 62.68 | 62.96 |
| fs_hot | PM at 10 pF (deg) | 80.47 | 80.48 | 72.63 | 72.63 |
| fs_hot | PM at 20 pF (deg) | 84.95 | 85.14 | 80.35 | 80.45 |
| fs_hot | PM at 30 pF (deg) | 86.59 | 86.94 | 83.39 | 83.66 |
| fs_hot | PM at 50 pF (deg) | 87.94 | 88.58 | 85.97 | 86.56 |
| fs_hot | supply current (uA) | 328.1 | 328.1 | 328.1 | 328.1 |

Without wiring, the predictions lie within 0.03 dB of gain, 0.42 % of GBW and 0.54 degrees of phase margin of the schematic simulation at tt, and within 0.06 dB, 1.1 % and 0.72 degrees at every other corner and crossing. With wiring, they lie within 0.07 dB, 2.3 % of GBW and 0.7 degrees of the extracted figures. GBW comes out up to 2.3 % above the extracted one and the margin up to 0.7 degrees below it, which the guard bands of 20 % and 5 degrees cover. The supply current agrees within 0.04 % in both.

Three parts of the model were added after predictions missed.

- The first trial sizings read 3.2 to 3.8 degrees less phase margin in simulation than predicted. Fed with the device values of the simulated operating point, (16) reproduced the simulation, so the error lay in the values. The gm of the narrow load half M3b (2.15 um fingers) was 3 % low in the tables, which moved R1 by 10 % and gm5R1 from 2.21 to 2.40. The tables now correct ID, gm and gds for the finger width (doc/tables.md, section "Finger width"). The transconductance delays of M1, M5 and M7 account for the rest (doc/equations.md).
- The first generated sizing (710 um2 of gate and capacitor area, a layout of 6904 um2, a second stage of 20 uA and Cc of 8 x 8 um) met every row on its schematic, but an earlier CI run read 46.3 degrees of margin at sf_cold and 46.8 at ss_cold after extraction, against 50. Its extracted netlist held 81, 31 and 154 fF of wire on N1, N3 and each output, against 74, 20 and 396 fF of device capacitance. With these added, (16) read 37.7 MHz and 49.2 degrees at tt against 37.7 MHz and 50.2 degrees extracted. The tool now adds the wiring capacitances of spec.toml, a quarter above these values.
- The next sizing drew a layout of 12130 um2, over the area limit, because nothing held the outline. The tool now estimates the outline from the rows of the layout script and holds it 5 % below the limit.

## Time and memory

A sizing of pcf_ota on one core took 193 s and peaked at 1496 MB, with the tables already built (the sizing benchmark gives the run and its profile).

The result does not depend on the core or on the load of the machine. Three runs of the committed input in this change, on cores 5 and 6 with the profiler on in one of them, wrote the same file, a fourth on core 3 ended at the same area, and signoff's rebuilt check holds the sizing that CI builds to the committed one. The tool fixes the BLAS library to one thread and one kernel before numpy loads, because with threaded BLAS on eight cores an earlier version took another path in its third polish round and wrote another sizing.
