# Area of pcf_ota: sizing against layout

`boxsizer area BLOCK` compares the area that the sizing tool predicts for a block with the area that Magic draws. It reads these files:

| input | default | option |
|---|---|---|
| sizing file | designs/BLOCK/sizing.toml | `--sizing` |
| schematic netlist (`make netlist`) | build/BLOCK/BLOCK.spice | `--netlist` |
| layout (`make layout`) | build/BLOCK/BLOCK.gds | `--gds` |
| input of the sizing tool, for its outline estimate | designs/BLOCK/spec.toml | `--spec` |

Run it from the top of the checkout, either as `make area` or directly:

```
python3 -m boxsizer.cli area pcf_ota
python3 -m boxsizer.cli area pcf_ota --json
```

The table goes to standard output, and the progress lines go to standard error, so `--json` gives a clean JSON document for scripts. CI prints the table after `make all`.

## What is compared

Every device of the schematic netlist is looked up in the sizing file. Its width, length and finger count in the netlist must equal those of the sizing file, and its predicted gate area is W times L of the sizing. In the GDS the device is found as the layout script draws it, as unit subcells named after the instance (M1_u0, M1_u1 and so on). The drawn gate area is Activ AND GatPoly inside those subcells, summed over every placement of each subcell, so a cell placed twice or as an array counts every time. The layer numbers come from the kit's layer table through the reader of the project's layout checks.

| row | predicted | drawn |
|---|---|---|
| device | W × L of the sizing file, with its fingers and units | Activ AND GatPoly in its unit subcells, with the fingers and units found there |
| dummies of a group | two one-finger dummies per folded row, as the sizing tool estimates the rows | Activ AND GatPoly in every placement of DUMMY_group |
| capacitor | W × L of the sizing file | MIM in the cap_cmim cell named after the instance |
| outline | the sizing tool's outline estimate | the box of the Magic cell |
| fill | predicted gate and capacitor area over the estimated outline | drawn gate and capacitor area over the cell box |

A device is within the drawing grid when its drawn area differs from the prediction by no more than one 10 nm step of every finger's width and length adds. The report names the device with the largest relative error and lists every device beyond the grid.

The cell box is taken over every layer except ThickGateOx, pSD and nSD, because Magic's GDS writer grows those layers past the diffusion. The box then equals the size that Magic prints and the LEF SIZE line, and the full GDS extent is printed beside it. For pcf_ota, ThickGateOx of the substrate ring reaches 0.27 um past the LEF box on every side.

## Failures

The command exits with 1 and a message that names the file when the report can't be made:

- The GDS is missing, unreadable or truncated, or holds no cell named BLOCK.
- The netlist is missing, has no complete `.subckt BLOCK`, or disagrees with the sizing file.
- A device of the schematic has no unit subcell, or a capacitor has no cell.
- A unit subcell belongs to no device of the schematic or holds no gate, or a cell that is no unit, dummy or capacitor holds a gate or a MIM plate.
- The flat gate or MIM area of the cell differs from the sum over its subcells, because gates are drawn outside them or cells overlap.

A missing or unreadable sizing file or sizing tool input exits with 2, as for every other sub-command.

## Report for pcf_ota

The figures below are from `python3 -m boxsizer.cli area pcf_ota` on build/pcf_ota, built by `make signoff` at commit 7683d4c from the sizing of 806 um² committed there (the run that ended in SIGNOFF PASS, named in the sizing note of pcf_ota).

| device | model | fingers | units | finger W (um) | L (um) | predicted (um²) | drawn (um²) | error |
|---|---|---|---|---|---|---|---|---|
| MB1, MB2 | sg13_hv_pmos | 1 | 1 | 3.31 | 0.45 | 1.4895 | 1.4895 | 0.00 % |
| Mt1 | sg13_hv_pmos | 28 | 7 | 3.31 | 0.45 | 41.7060 | 41.7060 | 0.00 % |
| Mt2 | sg13_hv_pmos | 2 | 1 | 3.31 | 0.45 | 2.9790 | 2.9790 | 0.00 % |
| MB3 | sg13_hv_nmos | 5 | 1 | 4.94 | 0.45 | 11.1150 | 11.1150 | 0.00 % |
| M1, M2 | sg13_hv_pmos | 32 | 4 | 4.91 | 0.40 | 62.8480 | 62.8480 | 0.00 % |
| M3a, M4a | sg13_hv_nmos | 2 | 2 | 2.81 | 0.85 | 4.7770 | 4.7770 | 0.00 % |
| M3b, M4b | sg13_hv_nmos | 2 | 2 | 2.10 | 0.85 | 3.5700 | 3.5700 | 0.00 % |
| M5, M6 | sg13_hv_pmos | 2 | 2 | 7.23 | 0.40 | 5.7840 | 5.7840 | 0.00 % |
| M7, M8 | sg13_hv_pmos | 4 | 2 | 4.97 | 0.40 | 7.9520 | 7.9520 | 0.00 % |
| M9a, M10a | sg13_hv_nmos | 2 | 2 | 2.14 | 16.00 | 68.4800 | 68.4800 | 0.00 % |
| M9b, M10b | sg13_hv_nmos | 2 | 2 | 2.11 | 16.00 | 67.5200 | 67.5200 | 0.00 % |

Rows that name two devices hold the figures of each of them. Every device has the predicted fingers and units in the layout, and every drawn gate area equals W × L of the sizing file, so no device is beyond the grid.

| area | predicted (um²) | drawn (um²) | error |
|---|---|---|---|
| gates of the 19 devices | 500.64 | 500.64 | 0.00 % |
| dummies, 24 predicted and 24 drawn | 177.61 | 177.61 | 0.00 % |
| capacitors Cc1 and Cc2, 8 × 8 um each | 128.00 | 128.00 | 0.00 % |
| gate and capacitor | 806.25 | 806.25 | 0.00 % |

| outline | width (um) | height (um) | area (um²) | fill |
|---|---|---|---|---|
| sizing tool's estimate | 103.90 | 84.84 | 8814.9 | 9.1 % |
| Magic cell box (LEF SIZE) | 110.78 | 85.055 | 9422.4 | 8.6 % |
| GDS extent, with ThickGateOx | 111.32 | 85.595 | 9528.4 | |

The outline estimate is 6.4 % below the drawn box, most of it in the width: the estimate gives 95.9 um plus the side of Cc, while the drawn width is set by the rows of the second-stage loads, whose 16 um channels make them the widest rows of the block. For the sizing of 1387 um² that this tool wrote before, the same report read an estimate 23.4 % above the box (9833 against 7972 um²), so the error of the width term changes sign with the sizing. Only 8.6 % of the box is gate and capacitor.

## Outline model for a packed floorplan

The layout script stacks the PMOS groups in a column of their own n-well rings, runs 14 trunks down a channel beside it and puts the capacitors, the first-stage loads and the cascode diode beyond the channel. In the build of the 1387 um² sizing (commit a1bf273) the channel took 9.25 um over the full height (840 um², 10.5 % of the box), and the region beyond it held 1867 um² (23 % of the box) that is outside every unit cell, capacitor cell and n-well and more than 1.5 um inside the box, mostly beside the capacitors and between the cascode diode and the second-stage rows. These two figures were measured on the same GDS with klayout.db and are not part of the command's output.

For the planned floorplan the outline model should follow the packing rather than the script's fixed columns. The PMOS groups that share a supply share one n-well ring, so the ring and well margin are counted once per well around the packed rows of that well, not once per group. The rows of each well are folded to the width that the packing step gives them, not to the fixed column of 36 um, so the device area sets the width and height together, and a row count follows from that width as in the present folding estimate. The capacitors stand in a column of their own, which adds the side of Cc and its gaps to the width and sets a least height of two sides and a gap. The trunks run over the devices on the upper metals, so the channel term drops out, and the model instead must check that each row is wide enough for the trunks that cross it. The outline is then the larger of the device and capacitor heights times the sum of their widths, over a packing efficiency that this report calibrates, because its fill and outline error are the two figures that such a model must match on every drawn layout.
