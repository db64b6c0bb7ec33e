# Device tables

The sizing tool reads the small-signal behaviour of sg13_hv_nmos and sg13_hv_pmos from tables, not from equations of a device model. `make tables` builds one table set for each process and temperature of the specification's corners into build/tables. The tables are never committed, and CI builds them from source on every run.

## How a table set is made

One ngspice process per corner loads the kit's models once (`.lib cornerMOShv.lib mos_<process>` at the corner's temperature) and holds one instance of each device at every length of the grid. Both devices are swept in the same DC analysis, because the PMOS terminals are driven by controlled sources at the negated NMOS voltages. The deck writes one binary raw file for each VSB, and `boxsizer tables` folds them into an array of shape (L, VSB, VDS, VGS) for each quantity.

| axis | values |
|---|---|
| L | 0.45 (NMOS) or 0.4 (PMOS), 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.5, 8.0, 10, 12.5 and 16 um |
| VGS | 0 to 3.6 V in 50 mV steps |
| VDS | 0.1 to 3.6 V in 100 mV steps |
| VSB | 0 to 2.7 V in 150 mV steps |
| width | 10 um drawn as 2 fingers of 5 um |
| width correction | fingers of 2, 2.5, 3, 4 and 10 um at VSB of 0, 1.35 and 2.7 V, ID, gm and gds only |

The quantities are the operating-point parameters of the PSP instance: ID, gm, gmb, gds, cgg, cgs, cgd, cdd, cdb, csb, the junction capacitances cjd and cjs, the overlap capacitances cgsol and cgdol, VTH, VDSAT, and the noise densities sid (thermal, A²/Hz) and sfl (flicker at 1 Hz, A²/Hz). Voltages, currents, conductances and thresholds are stored as magnitudes, so a PMOS reads like an NMOS. Capacitances keep the sign that PSP reports.

Note that PSP reports the intrinsic capacitances without the overlaps and junctions. An AC run of an NMOS of 10/1 um at VGS = 1.0 V and VDS = 1.5 V at tt measured 35.45 fF into the gate, against cgg of 28.25 fF, and cgg + cgsol + cgdol is 34.91 fF. Into the drain it measured 4.60 fF, against cdd + cgdol + cjd of 4.49 fF. A node capacitance is therefore built from all three parts. VSB is the reverse bias of the body, so it is positive when the NMOS body lies below its source or the PMOS body above it.

The sweep of VSB runs to 2.7 V because the PMOS devices of pcf_ota have their body at VDD. The input pair sits near 1.6 V of VSB at 3.6 V, and the cascode M7 can reach about 2 V. The lengths run past 10 um to 16 um, because the second-stage loads of the hand sizing are 14 um long and the mismatch limit of R2 favours long loads.

## Finger width

The model's narrow-width effects are large, so one table width is not enough. At L = 0.51 um, ff_cold and VGS = VDS = 0.87 V, an NMOS with fingers of 2.37 um carries 49 % more current per um than one with fingers of 5 um. After the main sweeps, the deck therefore sets the width of every instance to each finger width of the correction in turn (`alter` on the PSP instance, which leaves its junction areas at the 5 um values) and sweeps VGS and VDS again at three VSB. The tables keep the logarithm of ID, gm and gds per um at each of these widths against the 5 um table.

A lookup with a finger width adds this correction, interpolated linearly in 1/(finger width) between the swept widths, linearly in VSB and VDS, and with the same stencils as the main table in L and VGS. Finger widths from 2 to 10 um can be looked up, and a width outside that range raises `TableError`. Capacitances and noise are taken from the 5 um table and scaled with width.

A first version of the correction used fingers of 2 and 10 um only. Its errors at 2.37 um were 10 % in ID and 7 % in gm, because the effect is far from linear in 1/(finger width) below 3 um. With the five widths above, direct operating points at ff_cold, L = 0.51 um and VGS = VDS = 0.87 V gave these errors:

| finger width | ID | gm | gds |
|---|---|---|---|
| 2.15 um | -0.24 % | -0.13 % | -0.13 % |
| 2.37 um | -0.93 % | -0.62 % | -0.75 % |
| 3.5 um | +0.46 % | +0.25 % | +0.39 % |
| 6.5 um | +0.42 % | +0.30 % | +0.36 % |

## Lookups

`boxsizer.tables.Tables("build/tables")` reads the index that maps each corner name to its table set. `lookup(device, corner, l_um, vds, vsb, vgs=...)` or `lookup(..., gm_id=...)` returns a point whose quantities are given per um of width, with `gm_id`, `per_current("gds")`, `width_um(current)` and `scaled(w_um)` to reach a real device. VTH and VDSAT do not scale.

A lookup interpolates with 4-point Lagrange stencils in log L, VSB, VDS and VGS. ID, gm, gmb, gds and the noise densities are interpolated in their logarithm, because they rise exponentially below threshold. A lookup by gm/ID solves for VGS on the falling branch above the gm/ID peak, which is the branch with the greatest VGS. A lookup outside the grid, or a gm/ID outside the range at that length and bias, raises `TableError` with the axis and its range. The tables never extrapolate.

A 50 mV VGS step would do in strong inversion. The VSB step had to be 150 mV, because with 300 mV steps the PMOS at L = 0.6 um and VSG = 1.0 V, where VSB moves it from moderate into weak inversion, was 3.2 % low in gm between the nodes.

## Reading the tables in place

A run reads each table set once and keeps it on a read-only memory map of its file, so that no set is copied into memory. `np.savez` stores every member of the .npz file uncompressed, and `Tables` finds the data of each member past its zip and .npy headers and uses the quantity arrays in place. The CRC of every member is checked when the set is read, through plain reads that leave the map untouched. A compressed member (a file written by `np.savez_compressed`), a quantity that is not float32 or is stored in Fortran order, and a garbled or cut file raise `TableError`. The axes and scalars are small and are copied.

A lookup of many points (`Device.at` and `Device.vgs_for_current`) takes the 256 nodes around each point from the float32 maps and works on them alone in double precision. The log of each node of ID, gm, gmb, gds, sid and sfl is taken from its single-precision mantissa and its exact exponent, which is within 1e-7 of the double-precision log, and the division by the table's width follows the interpolation. The width correction is the only array derived from a set. It is kept in float32 with the shape (quantity, finger width, L, VSB, VDS, VGS), 10.2 MB for the NMOS and 10.8 MB for the PMOS of each table file, and corners that share a file share it, 190 MB for the nine sets.

Against the same interpolation in double precision throughout, which tests/test_tables_precision.py computes from the same nodes, the largest relative difference found was 4.5e-7, in gm on the test slice between its nodes. Capacitances and VTH differ only by the order of the sums.

| tables | points per device | ID, gm, gds | cgg, cdd, VTH | VGS solved from ID |
|---|---|---|---|---|
| test slice at tt | 800 | 4.5e-7 | 1.9e-12 | 2.1e-6 V |
| build/tables at tt | 120 | 5.9e-8 | 3.2e-15 | 6.2e-8 V |

A table file must not be rewritten in place while a run has it mapped. `boxsizer tables` therefore writes each set beside the old file and renames it over the old one, and a run that is under way keeps the set it started with.

## Build time and memory

`make tables` builds one table set for each process and temperature of the corners in signoff/pcf_ota.toml: the five corners of the specification and the four crossings at other temperatures (ss_hot_bcs and ff_cold_wcs share the sets of ss_hot and ff_cold). `/usr/bin/time -v taskset -c 2,3 python3 -m boxsizer.cli tables signoff/pcf_ota.toml -o build/tables_timed`, run on two cores of this machine while other jobs used the rest, built the nine sets two at a time in 271.5 s of wall time. Each corner took one ngspice process.

| table set | corners | ngspice time | ngspice peak memory |
|---|---|---|---|
| tt_27 | tt | 59.3 s | 613 MB |
| ss_125 | ss_hot, ss_hot_bcs | 58.3 s | 613 MB |
| ff_m40 | ff_cold, ff_cold_wcs | 56.3 s | 613 MB |
| sf_125 | sf_hot | 58.3 s | 613 MB |
| fs_m40 | fs_cold | 54.3 s | 613 MB |
| ss_m40 | ss_cold | 53.3 s | 613 MB |
| ff_125 | ff_hot | 50.3 s | 613 MB |
| sf_m40 | sf_cold | 48.3 s | 613 MB |
| fs_125 | fs_hot | 48.3 s | 613 MB |

The times and memory are printed by `boxsizer tables` for each corner, and the memory is the peak resident size of the ngspice process. The Python process that folds the raw files peaked at 628 MB. Each table set takes 158 MB in build/tables, 1.4 GB in all. The tt table set came out identical byte for byte from three independent builds (md5sum of tt_27.npz).

A process that reads all nine sets and looks up both devices at every corner peaked at 814 MB resident (`ru_maxrss`), where converting every set to double precision had taken 7.8 GB. These figures come from a script that was run once on build/tables while the mapped tables were written (commit 7683d4c) and is not committed. A whole sizing run peaks higher (the sizing benchmark gives its figure). A mapped page counts as resident only once a lookup has touched it, and touching every node of every set raised the peak to 1578 MB.

## Agreement with a direct operating point

tests/test_tables_agree.py runs a direct ngspice operating point of each device at each corner, at a bias off the grid in every axis, and compares gm, gds and cgg with the lookup. The limit is 2 %. `make test` checks tt only, and `make tables-check` checks every corner of signoff/pcf_ota.toml, crossings included. The figures below are from `make tables-check` on the tables in build/tables, which equal those of the run above. The same check, run again after the lookups moved onto the mapped single-precision tables, gave the same figures to the last digit shown.

| corner | device | L (um) | VGS (V) | VDS (V) | VSB (V) | gm | gds | cgg |
|---|---|---|---|---|---|---|---|---|
| tt | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | +0.02 % | +0.03 % | +0.01 % |
| tt | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.05 % | +0.02 % | +0.02 % |
| ss_hot | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | +0.01 % | +0.00 % | +0.00 % |
| ss_hot | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.02 % | -0.01 % | +0.00 % |
| ff_cold | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | +0.02 % | +0.03 % | +0.01 % |
| ff_cold | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.05 % | +0.02 % | +0.02 % |
| sf_hot | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | +0.00 % | -0.00 % | +0.00 % |
| sf_hot | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.01 % | -0.03 % | +0.00 % |
| fs_cold | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | +0.05 % | +0.06 % | +0.02 % |
| fs_cold | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.29 % | +0.27 % | +0.01 % |
| ss_cold | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | +0.30 % | +0.28 % | +0.03 % |
| ss_cold | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.25 % | +0.23 % | -0.30 % |
| ff_hot | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | -0.00 % | -0.01 % | -0.00 % |
| ff_hot | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.00 % | -0.03 % | -0.00 % |
| ss_hot_bcs | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | +0.01 % | +0.00 % | +0.00 % |
| ss_hot_bcs | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.02 % | -0.01 % | +0.00 % |
| ff_cold_wcs | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | +0.02 % | +0.03 % | +0.01 % |
| ff_cold_wcs | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.05 % | +0.02 % | +0.02 % |
| sf_cold | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | +0.17 % | +0.19 % | +0.05 % |
| sf_cold | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.09 % | +0.07 % | +0.03 % |
| fs_hot | sg13_hv_nmos | 1.1 | 0.87 | 1.23 | 0.35 | -0.00 % | -0.01 % | -0.00 % |
| fs_hot | sg13_hv_pmos | 0.65 | 1.23 | 0.77 | 1.1 | +0.01 % | -0.02 % | +0.00 % |

While the grid was chosen, five more points at tt were compared in the same way, among them a PMOS at L = 3.3 um and VSB = 1.75 V in weak inversion. The worst of them was gds of that PMOS, 1.25 % high. These points are not part of the test.

The check holds the same finger width as the tables. tests/test_bias.py also compares the operating point of the whole amplifier, solved from the tables with each device's own finger width, with an ngspice operating point of the flat netlist at tt, ss_hot and ff_cold (node voltages within 10 mV, gm and gds of each group within 3 %).

## Test slice

tests/cases/tables holds a slice at tt on a coarse grid (L of 0.45, 1 and 10 um, and 0.4 um for the PMOS, VGS in 200 mV steps, VDS from 0.1 to 3.4 V in 300 mV steps, VSB of 0, 0.9, 1.8 and 2.7 V). It is written by `boxsizer tables signoff/pcf_ota.toml --slice`, the same generator, and its index names the command. It holds the width correction at 2, 2.5, 3, 4 and 10 um at VSB of 0 and 2.7 V. The unit tests in tests/test_tables.py use it for the grid edges, names that do not exist, missing and garbled files, and the gm/ID branch, and tests/test_optimize.py runs a small optimisation on it.
