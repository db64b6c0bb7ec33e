# Sizing benchmark

A sizing run of each block must finish within 60 s and 2 GB on one core. `scripts/sizing_benchmark.py` measures it. It sizes every block whose designs/BLOCK/spec.toml exists, once in this tree and once in a work tree of a base commit, each run in a process of its own pinned to one core with taskset and with BLAS on one thread, and reads the wall time, the CPU time and the peak resident memory of that process, and the candidates that the tool counted. The tables must be built first (`make tables`), and their build is not counted. Run it from the project's root:

```
python3 scripts/sizing_benchmark.py --base main --core 3
```

It prints a table and the ratios of this tree to the base, and exits with 1 when a block is outside the budget. It is a benchmark, not a test, so CI does not run it.

## Results

The run below compared the block modules and the memory-mapped tables (this tree, committed afterwards as 7683d4c) with main at 73a889a, on the tables that `make tables` wrote at commit 01ba3b9. Both sizings ran on core 3, one after the other, while a cProfile run of the same sizing used core 5 of the eight.

| block | tree | wall (s) | CPU (s) | peak (MB) | candidates | gate and capacitor area (um2) |
|---|---|---|---|---|---|---|
| pcf_ota | this tree | 193.0 | 192.9 | 1496 | 6232 | 806 |
| pcf_ota | main at 73a889a | 313.6 | 313.5 | 7273 | 6232 | 1387 |

This tree takes 0.616 of the wall time and 0.206 of the peak memory of the base. The memory is within the budget and the time is not: 193 s against 60 s. The pending row boxsizer:sizing_budget gives this figure, and it stays until both blocks are measured within the budget. The buffer's run is in the section classab_buffer below.

The base spends its whole polish in one round that gains nothing, while this tree polishes for five rounds, which bring the area from 1387 to 806 um2 (see the sizing note of pcf_ota, section Method). Of the 165 s of the profiled run below, the search took 75 s and the polish 83 s.

## classab_buffer

The run below sized the buffer with the code and inputs committed as 8205c35 and, as its base, with those of 9cb7192, one after the other on core 5 of the eight, while other cores ran tests and sign-off runs of the buffer:

```
python3 scripts/sizing_benchmark.py --base 9cb7192 --core 5 --spec designs/classab_buffer/spec.toml
```

| block | tree | wall (s) | of it, the search (s) | CPU (s) | peak (MB) | candidates | gate and capacitor area (um2) |
|---|---|---|---|---|---|---|---|
| classab_buffer | 8205c35 | 841.8 | 819.0 | 841.5 | 1483 | 1050 | 1992 |
| classab_buffer | base 9cb7192 | 534.5 | 508.0 | 531.1 | 1464 | 1050 | 1760 |

The memory is within the budget and the time is not: 842 s against 60 s, fourteen times the budget, with 21 generations of 50 candidates at 11 corners (the search evaluates its start population once more than it has generations). Each candidate is evaluated at nine input levels at once, where the base evaluates three, and that takes 1.58 times the base's time. A cProfile run of one evaluation of the 50 candidates of the start population at every corner, on the tree of 8205c35 before its class-AB share was added, put 22 of its 33 s in the operating point, most of that in the table lookups of its bisections, and 5 s in the loop gain; the run above was not profiled. The pending row boxsizer:sizing_budget gives both blocks' figures.

## Profile before the change

`python3 -m cProfile -m boxsizer.cli size designs/pcf_ota/spec.toml` on core 7, with the code of commit a1bf273, whose search and tables are those of the base, took 452 s under the profiler. The evaluation took all of it, and the operating point 367 s of that. The polish took 223 s, the search 158 s, and the report of each generation, which evaluated the best candidate once more, 62 s. The ten largest entries by their own time were these.

| calls | own time (s) | with callees (s) | function |
|---|---|---|---|
| 1261320 | 81.8 | 119.1 | tables.stencils |
| 521640 | 56.3 | 64.6 | tables.lagrange |
| 179400 | 44.7 | 144.2 | tables.Device.corrections |
| 184920 | 33.8 | 162.9 | tables.Device.at |
| 291180 | 21.6 | 21.6 | numpy einsum |
| 86940 | 17.3 | 28.0 | tables.Device.columns (its quantity loop) |
| 3543384 | 15.6 | 23.5 | numpy clip |
| 86940 | 14.5 | 229.4 | tables.Device.vgs_for_current |
| 2932021 | 9.9 | 9.9 | numpy ufunc reduce |
| 179400 | 9.0 | 23.8 | tables.Device.finger_weights |

A lookup cost nearly as much for one candidate as for a population, because its time went to the many small numpy calls of the stencils and the width correction, not to the gathered data. The peak of 7.3 GB came from the double-precision copies that the loader made of every table set, not from the sets themselves (158 MB each in single precision).

## What was changed

- The nine table sets are read once per run and memory-mapped in place, and each lookup gathers only the nodes that it needs from the single-precision maps. The lookups agree with the double-precision ones within 4.5e-7 (the tables note gives the figures), and a population of 200 candidates near the committed sizing keeps the same 28 feasible candidates in single and in double precision (tests/test_blocks.py).
- The operating point looks up the groups of one kind together: each sweep takes three lookups in place of nine, the final small-signal values two in place of twelve, and the mismatch of the four load halves one in place of twelve. It reads only the 14 quantities that the small-signal values and the saturation margins need.
- Each generation reports the best candidate from the evaluation that the search has already made.
- The stencils, the width correction and the solution for VGS take fewer numpy calls.

## Profile after the change

The same command on core 5 with this tree took 165 s under the profiler. The search took 75 s, the polish 83 s, and the operating point 128 s of the whole.

| calls | own time (s) | with callees (s) | function |
|---|---|---|---|
| 84302 | 23.7 | 25.8 | tables.logarithm |
| 269448 | 12.2 | 16.3 | tables.stencils |
| 253888 | 10.8 | 10.8 | numpy array take |
| 100940 | 8.7 | 13.1 | tables.Device.plan |
| 84302 | 8.5 | 51.4 | tables.Device.take |
| 33372 | 7.2 | 77.6 | tables.Device.vgs_for_current |
| 829206 | 5.8 | 5.8 | numpy ufunc reduce |
| 1579506 | 5.6 | 5.6 | numpy array reshape |
| 172312 | 5.5 | 5.5 | tables.contract |
| 84302 | 4.1 | 11.4 | tables.Device.shifts |

The largest entry is now the logarithm of the gathered nodes of the quantities that are interpolated in their log (ID, gm, gmb, gds and the noise densities), 26 s of 165. Tables that store those quantities as logs would remove it. The next is the number of evaluations: the search evaluates 41 populations of 152 candidates, and each polish round about 100 evaluations of 19 candidates for its finite differences.

## Spread of the search

The same input with the seeds 1, 2 and 3 gave these sizings. Each met every constraint.

| seed | gate and capacitor area (um2) |
|---|---|
| 1 (committed) | 806 |
| 2 | 910 |
| 3 | 1065 |

The seeds were run with `boxsizer size` on a copy of designs/pcf_ota/spec.toml with only the seed changed, on a loaded machine, so their times are not given. The spread of 32 % shows that the search and the polish end at local optima. The committed seed gives the least of the three.
