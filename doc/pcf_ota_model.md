# pcf_ota Verilog-A model

The Verilog-A model of pcf_ota is a behavioural view of the block for system simulation. It is a linear small-signal model of the amplifier around its balanced operating point at tt, built from the values that boxsizer.blocks.pcf_ota.bias and boxsizer.pcf predict for the committed sizing from the device tables. It has the same seven ports as the symbol and the transistor netlist, so you can put it in place of the schematic netlist of pcf_ota. It reproduces that netlist, not the laid-out block, whose wiring lowers the unity-gain frequency and the phase margin (see What the model leaves out). It is never part of the signed-off block, which contains no ideal element.

The model has the form of the small-signal macromodel of the equation tests. Each side has a transconductance gm1 into the first-stage node N1 (or N2) with R1 and C1, a transconductance gm5 into the cascode node N3 (or N4) whose capacitance sets the cascode pole, and the cascode current into the output with R2 and C2. Cc connects each first-stage node to the output of the same polarity, as Cc1 and Cc2 do in the schematic. The load that you connect to OUTP and OUTN adds to C2, so it moves the poles as it does in the transistor netlist, and one model serves every load.

## Building the model

`make all` writes the model into the build, and `make model` compiles it with OpenVAF:

| command | writes |
|---|---|
| `boxsizer verilog-a designs/pcf_ota/sizing.toml -o build/pcf_ota/pcf_ota.va` | the model of the committed sizing at tt, from the tables that designs/pcf_ota/spec.toml names |
| `boxsizer osdi build/pcf_ota/pcf_ota.va -o build/pcf_ota/pcf_ota.osdi` | the OSDI library, which is never committed |
| `make views` | copies build/pcf_ota/pcf_ota.va into designs/pcf_ota beside the other views |

The file says that it is generated and by which command, and it carries no date or run name, so the same sizing and tables always give the same text. signoff holds the committed copy designs/pcf_ota/pcf_ota.va to the built one through a [[rebuilt]] entry of signoff/pcf_ota.toml. After a change of sizing, tables or tool, run `make views` and commit the new model with the other views.

When OpenVAF refuses the file, `boxsizer osdi` fails and prints OpenVAF's own message. When openvaf is not on PATH, it fails and says so.

## Using the model in ngspice

You load the library in the .control section with `pre_osdi`, so that it is known before the netlist is read, and include benches/pcf_ota/pcf_ota_model.spice. That file wraps the model in the subcircuit pcf_ota, so a deck written for the transistor netlist runs unchanged:

```
XDUT vdd 0 inp inn outp outn ibias pcf_ota
.include "benches/pcf_ota/pcf_ota_model.spice"
.control
pre_osdi build/pcf_ota/pcf_ota.osdi
...
.endc
```

ngspice resolves a relative `pre_osdi` path against the folder of the deck that it runs. The bench benches/pcf_ota/model_ac.sp names the library relative to its own folder, and boxsizer.blocks.pcf_ota.verilog_a.render_bench makes that path absolute when it renders the bench into a run folder.

## Ports and bias

| port | direction | model |
|---|---|---|
| VDD | inout | draws the supply current, idd less iref, as a constant current to VSS |
| VSS | inout | ground of every internal node |
| INP, INN | in | high impedance, with only the difference V(INP) - V(INN) driving the first stage |
| OUTP, OUTN | out | differential resistance R2, held at the output common mode vocm through the common-mode conductance g2cm |
| IBIAS | inout | the reference diode MB1, linearised: iref + gref (V(VDD) - V(IBIAS) - vref) flows from VDD into the pin |

With the 10 uA reference drawn out of IBIAS, as every bench of pcf_ota draws it, IBIAS sits vref below VDD and VDD supplies exactly idd, the predicted supply current with the reference branch included.

## Parameters

Each parameter is declared with its value at tt on its own parameter line of designs/pcf_ota/pcf_ota.va, which `boxsizer verilog-a` writes from the committed sizing, and can be overridden on the .model line. The file's header gives the DC gain, GBW and phase margin at 5 pF that these values give by (16).

| parameter | meaning |
|---|---|
| gm1 | transconductance of M1 and M2 |
| r1 | differential resistance of N1 and N2, (1) |
| g1cm | common-mode conductance of N1 and N2, with gm3a + gm3b |
| c1 | capacitance of N1 and N2, (8) |
| gm5 | transconductance of M5 and M6 that the cascodes pass on |
| gmcas | gm + gmb of M7 and M8 |
| c3 | capacitance of the cascode nodes, which sets the cascode pole with gmcas |
| r2 | differential resistance of each output, (2) |
| g2cm | common-mode conductance of each output, with gm9a + gm9b |
| c2 | capacitance of each output from (10) with the bottom plate of Cc |
| cc | Cc1 and Cc2 |
| tin | transcapacitance delay Cdg/gm of M1 |
| tdrv | transcapacitance delay of M5 and of M7 |
| vocm | output common mode |
| idd | supply current, reference included |
| iref | reference current |
| vref | VDD to IBIAS at iref |
| gref | gm + gds of MB1 |

The transcapacitance delays enter as ideal transcapacitances, so the current of M1 follows gm1 (1 - s tin) and that of M5 follows gm5 (1 - s tdrv), as in the form of (16) that boxsizer.pcf uses. The cascode pole is the internal node N3 (or N4) with conductance gmcas and capacitance c3.

## Comparison with the transistor netlist

The model is compared with the transistor netlist at tt in the open loop of the ac bench. benches/pcf_ota/model_ac.sp is the ac bench with the `pre_osdi` line and ten more readings of magnitude and phase. It runs once with the model and once with build/pcf_ota/pcf_ota.spice and the kit's mos_tt and cap_typ models, at 3.3 V, an input common mode of 1.0 V and 5 pF and 50 pF on each output. The model must agree within 1 dB of DC gain, 10 percent of GBW and 5 degrees of phase margin at both loads, and within 1 dB and 5 degrees at each of the ten frequencies.

The figures below were printed by `python3 -m pytest -q -s tests/test_verilog_a.py` with ngspice-45 and OpenVAF-reloaded on the tree committed as 5ef92d9, on the netlist that `make netlist` writes from the committed sizing and the model that `make model` builds from it.

| load | figure | model | netlist | difference |
|---|---|---|---|---|
| 5 pF | DC gain | 74.861 dB | 74.856 dB | +0.005 dB |
| 5 pF | GBW | 45.597 MHz | 45.412 MHz | +0.4 % |
| 5 pF | phase margin | 71.706 deg | 71.526 deg | +0.18 deg |
| 50 pF | DC gain | 74.860 dB | 74.856 dB | +0.004 dB |
| 50 pF | GBW | 5.450 MHz | 5.441 MHz | +0.2 % |
| 50 pF | phase margin | 88.179 deg | 88.145 deg | +0.03 deg |

Magnitude in dB and phase in degrees at the ten frequencies, from the same run:

| frequency | 5 pF model | 5 pF netlist | 50 pF model | 50 pF netlist |
|---|---|---|---|---|
| 10 Hz | 74.86, -0.06 | 74.86, -0.06 | 74.86, -0.58 | 74.86, -0.58 |
| 100 Hz | 74.86, -0.63 | 74.86, -0.63 | 74.82, -5.79 | 74.81, -5.80 |
| 1 kHz | 74.81, -6.23 | 74.80, -6.24 | 71.79, -45.39 | 71.78, -45.43 |
| 10 kHz | 71.46, -47.49 | 71.44, -47.58 | 54.70, -84.37 | 54.69, -84.38 |
| 100 kHz | 54.07, -84.81 | 54.04, -84.82 | 34.74, -89.48 | 34.73, -89.48 |
| 1 MHz | 34.10, -89.93 | 34.07, -89.93 | 14.74, -90.39 | 14.73, -90.39 |
| 3 MHz | 24.56, -91.18 | 24.53, -91.20 | 5.20, -91.31 | 5.18, -91.33 |
| 10 MHz | 14.06, -94.43 | 14.02, -94.50 | -5.31, -94.40 | -5.32, -94.47 |
| 30 MHz | 4.13, -102.83 | 4.10, -103.01 | -15.22, -102.65 | -15.24, -102.84 |
| 100 MHz | -9.04, -119.45 | -9.08, -119.79 | -28.34, -119.13 | -28.37, -119.51 |

Every case meets its limit, so no case is listed as a miss. The largest differences are 0.04 dB in magnitude and 0.38 degrees in phase, the latter at 100 MHz with 50 pF, where the netlist has poles and zeros that the model leaves out. The model's gain, GBW and margins are those of the sizing file's [schematic.tt] table (45.60 MHz and 71.64 degrees at 5 pF by (16)), which leaves out the wiring. The [predicted.tt] table, with the wiring, gives 40.19 MHz and 60.39 degrees.

## What the model leaves out

The model is linear and holds the tt operating point alone. You must use the transistor netlist for anything below:

- other corners, temperatures and supply voltages, and any dependence of the figures on VDD or on the reference current
- slew rate, output swing, the limits of the input common-mode range, and every other large-signal effect
- input capacitance, input offset and mismatch, noise, and the supply path (PSRR)
- the common-mode gain from the input, because only the input difference drives the first stage
- the dynamics of the output common mode, which is held by a conductance without the capacitance that a common-mode disturbance sees
- poles and zeros of the transistor netlist above the cascode pole, and any feedforward through Cgd other than the two transcapacitance delays
- the wiring of the layout: the extracted block crosses unity at 39.63 MHz at tt with 5 pF (the open-loop plot of *pcf_ota datasheet*), against the model's 45.60 MHz, and its phase margin at 5 pF is lower than the model's (about 61 degrees at tt in the datasheet's phase_margin plot), so a stability check with the model overstates the margin of the laid-out block

## Tests

tests/test_verilog_a.py runs in `make test`, which builds the netlist and the model first. It holds the regenerated values to the sizing file's predictions and the committed file to the regenerated values, checks that the text is repeatable and undated, refuses a missing sizing and one whose operating point lies outside the tables, compiles the committed file, refuses a garbled file with OpenVAF's message and a missing openvaf with a clear one, and compares the DC gain and the GBW at 5 pF of the model in ngspice with a hand calculation from the file's own values (gm1 R1 gm5 R2 and the crossing of (16)) within 0.05 dB and 2 percent. It then runs the comparison above at both loads.
