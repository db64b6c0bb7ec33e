# boxsizer

boxsizer sizes analog blocks on IHP SG13G2 for the smallest area that meets a specification, and carries each sizing through an xschem schematic, a Magic layout, extraction and sign-off. It uses the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos and the MIM capacitor cap_cmim of the kit.

The first block is pcf_ota, a fully differential two-stage amplifier with positive capacitive feedback compensation after "High gain two-stage amplifier with positive capacitive feedback compensation" (section 2.2). Its sizes come from one file, designs/pcf_ota/sizing.toml, which `boxsizer size` writes from the specification and the device tables (see doc/pcf_ota_sizing.md). The first sizing, calculated by hand, is kept as the start of the search (see doc/pcf_ota_first_sizing.md). The second block, classab_buffer, is a unity-gain buffer with a rail-to-rail output and floating class-AB control (see doc/classab_buffer.md). `boxsizer size designs/classab_buffer/spec.toml` writes its sizing file, designs/classab_buffer/sizing.toml, with the predicted quiescent current and swing at every corner stored in it; its first sizing by hand is the start of the search (see doc/classab_buffer_first_sizing.md). It has no layout yet, so signoff judges it on its schematic.

## Set-up and use

On a fresh machine of this kind, two commands do all set-up. The first builds both blocks from their sizing files and signs them off, and the second runs the tests:

```
make signoff
make test
```

Both install the Python package (`pip install -e ".[test]"`) on first use. CI runs both through `bash .ci/run`, in a HOME of its own. A test case that fails and is kept as a listed miss is marked xfail with its reason, and `make test` prints each such case with its reason at the end; it does not fail the run.

The flow needs these tools on PATH, as the machine provides them: ngspice 45, xschem, Magic, Netgen, KLayout, OpenVAF and `signoff`, with the kit in `$PDK_ROOT/ihp-sg13g2`.

`signoff` is the project's sign-off command. It runs DRC, LVS and RC extraction on the layout, simulates every bench on the extracted netlist at every corner, compares the project with the locked specification, and plants the listed faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Flow

| command | writes |
|---|---|
| `make tables` | build/tables, the gm/ID, gds/ID and capacitance tables of both hv devices at every corner (see doc/tables.md) |
| `make tables-check` | compares the tables with a direct ngspice operating point at every corner |
| `make size` | build/pcf_ota/sizing.toml and build/classab_buffer/sizing.toml, the smallest-area sizings that `boxsizer size designs/BLOCK/spec.toml` finds from the tables (see doc/pcf_ota_sizing.md and doc/classab_buffer.md) |
| `make schematic` | build/pcf_ota/pcf_ota.sch and build/classab_buffer/classab_buffer.sch, from the sizing files by `boxsizer schematic` |
| `make netlist` | build/pcf_ota/pcf_ota.spice and build/classab_buffer/classab_buffer.spice, the subcircuits that xschem writes with the kit's xschemrc |
| `python3 -m boxsizer.cli predict designs/classab_buffer/sizing.toml` | the buffer's predicted quiescent current and swing at every corner and crossing, written again into a sizing file, for a sizing changed by hand (`make size` writes them with the sizing; the build never runs predict, see doc/classab_buffer.md) |
| `make layout` | build/pcf_ota/pcf_ota.gds and pcf_ota.lef, drawn by designs/pcf_ota/layout.tcl in Magic from the parameters that `boxsizer layout-tcl` writes |
| `make area` | nothing, it prints the predicted gate, dummy, capacitor and outline area of the committed sizing next to those of build/pcf_ota/pcf_ota.gds, and the fill (see doc/area_report.md) |
| `make checks` | nothing, it runs the project's own layout checks in layout_checks/ on build/pcf_ota/pcf_ota.gds |
| `make model` | build/pcf_ota/pcf_ota.va, the Verilog-A model of the committed sizing at tt that `boxsizer verilog-a` writes, and pcf_ota.osdi, compiled from it by OpenVAF (see doc/pcf_ota_model.md) |
| `make views` | copies the new sizings into designs/pcf_ota and designs/classab_buffer and renews the committed schematics, LEF and Verilog-A model from them |
| `make signoff` | `signoff run signoff/pcf_ota.toml`, then `signoff run signoff/classab_buffer.toml` |
| `python3 -m boxsizer.cli datasheet build/signoff/pcf_ota -o build/pcf_ota/pcf_ota_datasheet.md` | the datasheet of pcf_ota from the last signoff run (CI writes it after its own run, and doc/pcf_ota_datasheet.md is a committed copy from a named run) |

The schematic and layout are drawn from the committed sizing, designs/pcf_ota/sizing.toml, and the buffer's schematic from designs/classab_buffer/sizing.toml. The committed sizings, schematics, LEF and Verilog-A model must equal the ones built from source, and signoff checks that they do. After you change the specification, the tables or the tool, run `make views` and commit the result.

## Blocks

The tool sizes any block that has a package of its own under boxsizer/blocks. The tool's input, designs/BLOCK/spec.toml, names the block with `block = "BLOCK"` and names the specification and signoff configuration from which the corners, binding rows and loads are read. The search (`boxsizer size`), the sizing reader, the schematic writer, the datasheet and the area report take everything that belongs to the block from its package, so a new block needs a package, a layout floorplan and benches, and nothing else. A spec.toml that names no block or an unknown one, or a block package that lacks a part that the search needs, stops `boxsizer size` with a message that names the field or the part.

| part of a block package | used by |
|---|---|
| topology (ports, transistors, capacitors, device groups, mirrors, schematic placement, datasheet text) | sizing reader, schematic writer, layout parameters, datasheet |
| VARIABLES, GUARD and read_settings | reading the tool's input |
| decode, layout_constraints, evaluate_corner and grid_steps | the search, which evaluates a whole population at one corner at a time |
| sizing_text and without_wiring | the sizing file with its predictions |
| sized_text (classab_buffer) | `boxsizer predict`, which writes the stored predictions into a sizing file |

doc/sizing_benchmark.md gives the time and memory of a sizing run on one core.

## Layout checks

`make checks` runs three KLayout Python scripts of the project on the layout with `$PYTHON_EXE`. They read the layer numbers from the kit's layer table and the layers as the SG13G2 Layout Rules define them, so N+ diffusion is Activ outside pSD whether or not nSD is drawn. The kit's DRC deck inside `signoff` stays the sign-off. Each script prints its figures as `name = number` and ends with one PASS or FAIL line. It exits with 1 on a violation and with 2 when it cannot run.

| script | measures | passes when |
|---|---|---|
| guard_ring.py | the substrate ring (VSS) and the n-well ring of each PMOS group (VDD): largest gap in diffusion, contacts and Metal1, tie to the pin, gates outside | no gap in diffusion or Metal1, no contact gap above 1 um, tied to its pin alone, no gate outside |
| lu_b.py | largest distance from any part of N+ diffusion in the p-well to a contacted p+ tie (LU.b) | at most 20 um |
| wide_metal.py | least spacing beside wide lines, per rule and metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) | no spacing below its rule |

A rule class without a wide line in the cell is reported as none found. The tests in tests/test_layout_checks.py draw their cells with tests/cases/layout_checks/cases.py at test time and need `$PYTHON_EXE` as well.

## Specification

The specification of each block is signoff/BLOCK.limits.toml, a copy of the locked file, which signoff/BLOCK.toml includes. Its corners, binding rows and stretch rows are read there. signoff/pcf_ota.toml and signoff/classab_buffer.toml add the same six corner crossings (slow and cold, fast and hot at 3.0 V, slow transistors with bcs capacitors, fast transistors with wcs capacitors, and each skewed corner at the other temperature), at which every row without a corner list of its own must hold as well. signoff/classab_buffer.toml also adds binding rows of the project's own for the buffer: phase_margin_loads, gbw_loads, margin_all_levels, iq_max and start_up.

## Repository

| path | holds |
|---|---|
| boxsizer/ | the Python package and the `boxsizer` command; the modules that every block goes through know no block by name, and pcf.py and classab.py are the equations and DC model of one block each |
| boxsizer/blocks/ | one package for each block: its topology, operating point, constraints, sizing-file text and views |
| designs/pcf_ota/ | sizing file, generated schematic, symbol, layout script, LEF and Verilog-A model |
| designs/classab_buffer/ | tool input, generated sizing file with its stored predictions, generated schematic and symbol |
| scripts/ | report scripts that write the result tables of the notes in doc |
| layout_checks/ | KLayout Python scripts for the guard rings, LU.b and the spacing beside wide metal |
| benches/pcf_ota/ | ngspice benches that signoff runs, and the bench of the Verilog-A model with the netlist that wraps it |
| benches/classab_buffer/ | ngspice benches of the buffer wired as a follower, the post script of its op bench and the one that reads the margin at every crossing |
| benches/devices/ | operating-point decks behind the hand sizing |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | unit tests, test cases written here (tests/cases) and fault patches (tests/faults) |
| doc/ | design notes and the design review table |
