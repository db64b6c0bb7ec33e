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

The committed sizing has a first stage of 220 uA, a second stage of 20 uA and Cc of 8 x 8 um. It needs 710 um2 of gate and capacitor area, against 3215 um2 for the hand sizing in the same measure, and its layout is 101.36 x 68.11 um (6904 um2), against 10474 um2 for the hand sizing. These figures are from `make size` and `make views` on this machine, the area as the sizing file prints it and the outline as the layout script prints it.

| group | W (um) | L (um) | fingers | units |
|---|---|---|---|---|
| pair | 97.8 | 0.4 | 20 | 4 |
| load1a | 4.84 | 0.87 | 2 | 2 |
| load1b | 4.28 | 0.87 | 2 | 2 |
| driver | 7.76 | 0.45 | 2 | 2 |
| cascode | 12.88 | 0.4 | 2 | 2 |
| load2a | 4.36 | 14.43 | 2 | 2 |
| load2b | 4.28 | 14.43 | 2 | 2 |
| tail1 | 76.34 | 0.47 | 22 | 11 |
| tail2 | 6.94 | 0.47 | 2 | 1 |
| ref, casbias | 3.47 | 0.47 | 1 | 1 |
| casdiode | 29.46 | 0.45 | 6 | 1 |

The least predicted phase margin is 55.7 degrees at sf_cold with 5 pF, on the 55 degrees that the guard band leaves. The second stage runs at 10 uA a side, because no binding row asks for slew rate, so the sizing slews at about 3.4 V/us (the stretch row slew_rate).

## Predicted against simulated

The table compares the predictions in the sizing file with the schematic simulation of the ac and op benches (`signoff sim signoff/pcf_ota.toml ac --corner X --schematic`) and with the extracted figures of the CI run. `python3 scripts/sizing_table.py` wrote it.

EXTRACTED_TABLE

At tt the predictions lie within 0.01 dB of gain, 0.4 % of GBW and 0.4 degrees of phase margin of the schematic simulation, and within 0.02 dB, 0.7 % and 0.5 degrees at every other corner. The supply current agrees within 0.04 %.

Two parts of the model were added after the first predictions missed. The first trial sizings read 3.2 to 3.8 degrees less phase margin in simulation than predicted. Fed with the device values of the simulated operating point, (16) reproduced the simulation, so the error lay in the values. The gm of the narrow load half M3b (2.15 um fingers) was 3 % low in the tables, which moved R1 by 10 % and gm5R1 from 2.21 to 2.40. The tables now correct ID, gm and gds for the finger width (doc/tables.md, section "Finger width"). The transconductance delays of M1, M5 and M7 account for the rest (doc/equations.md).

## Benchmark

The run below had no ngspice on its PATH, so any ngspice run would have stopped it with "ngspice is not on PATH". It ran on one core with the tables already built, and wrote a file identical to the committed sizing.

```
env -i HOME=/tmp PDK_ROOT=$PDK_ROOT PATH=/tmp/empty taskset -c 4 /usr/bin/time -v \
    python3 -m boxsizer.cli size designs/pcf_ota/spec.toml -o /tmp/tab/size_final.toml
```

| figure | value |
|---|---|
| wall time | 5 min 27.6 s |
| peak memory | 7.42 GB |
| candidates evaluated | 6232 |
| ngspice runs | 0 |

Most of the memory holds the nine table sets in double precision with their width corrections. The tables themselves take 4.5 minutes on two cores (doc/tables.md) and are not counted here.

The result does not depend on the number of cores. Two runs on one core and on three cores wrote identical files, because the tool fixes the BLAS library to one thread and one kernel before numpy loads. Before that, a run with eight cores of threaded BLAS took another path in its third polish round and wrote a sizing of 705 um2.
