# pcf_ota Verilog-A model

The Verilog-A model of pcf_ota is a behavioural view of the block for system simulation. It is a linear small-signal model of the amplifier around its balanced operating point at tt, built from the values that boxsizer.blocks.pcf_ota.bias and boxsizer.pcf predict for the committed sizing from the device tables. It has the same seven ports as the symbol and the transistor netlist, so you can put it in place of the subcircuit pcf_ota. It is never part of the signed-off block, which contains no ideal element.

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

Each parameter is declared with its value at tt and can be overridden on the .model line. The values below are those of the committed sizing.

| parameter | value | meaning |
|---|---|---|
| gm1 | 1.145 mS | transconductance of M1 and M2 |
| r1 | 19.26 kOhm | differential resistance of N1 and N2, (1) |
| g1cm | 537 uS | common-mode conductance of N1 and N2, with gm3a + gm3b |
| c1 | 73.97 fF | capacitance of N1 and N2, (8) |
| gm5 | 90.52 uS | transconductance of M5 and M6 that the cascodes pass on |
| gmcas | 153.7 uS | gm + gmb of M7 and M8 |
| c3 | 20.18 fF | capacitance of the cascode nodes, which puts the cascode pole at 1.21 GHz |
| r2 | 2.461 MOhm | differential resistance of each output, (2) |
| g2cm | 34.41 uS | common-mode conductance of each output, with gm9a + gm9b |
| c2 | 396.3 fF | capacitance of each output from (10) with the bottom plate of Cc |
| cc | 97.28 fF | Cc1 and Cc2, 8 um by 8 um of cap_cmim |
| tin | 27.3 ps | transcapacitance delay Cdg/gm of M1 |
| tdrv | 60.12 ps | transcapacitance delay of M5 and of M7 |
| vocm | 1.1974 V | output common mode |
| idd | 263.33 uA | supply current, reference included |
| iref | 10 uA | reference current |
| vref | 0.888 V | VDD to IBIAS at iref |
| gref | 65.82 uS | gm + gds of MB1 |

The transcapacitance delays enter as ideal transcapacitances, so the current of M1 follows gm1 (1 - s tin) and that of M5 follows gm5 (1 - s tdrv), as in the form of (16) that boxsizer.pcf uses. The cascode pole is the internal node N3 (or N4) with conductance gmcas and capacitance c3.

## Comparison with the transistor netlist

The model is compared with the transistor netlist at tt in the open loop of the ac bench. benches/pcf_ota/model_ac.sp is the ac bench with the `pre_osdi` line and ten more readings of magnitude and phase. It runs once with the model and once with build/pcf_ota/pcf_ota.spice and the kit's mos_tt and cap_typ models, at 3.3 V, an input common mode of 1.0 V and 5 pF and 50 pF on each output. The model must agree within 1 dB of DC gain, 10 percent of GBW and 5 degrees of phase margin at both loads, and within 1 dB and 5 degrees at each of the ten frequencies.

The figures below were printed by `python3 -m pytest -q -s tests/test_verilog_a.py` with ngspice-45 and OpenVAF-reloaded, on the netlist that `make netlist` writes from the committed sizing and the model that `make model` builds from it.

| load | figure | model | netlist | difference |
|---|---|---|---|---|
| 5 pF | DC gain | 73.829 dB | 73.839 dB | -0.010 dB |
| 5 pF | GBW | 44.590 MHz | 44.423 MHz | +0.4 % |
| 5 pF | phase margin | 60.151 deg | 59.897 deg | +0.25 deg |
| 50 pF | DC gain | 73.829 dB | 73.839 dB | -0.010 dB |
| 50 pF | GBW | 6.265 MHz | 6.263 MHz | +0.0 % |
| 50 pF | phase margin | 84.970 deg | 84.896 deg | +0.07 deg |

Magnitude in dB and phase in degrees at the ten frequencies, from the same run:

| frequency | 5 pF model | 5 pF netlist | 50 pF model | 50 pF netlist |
|---|---|---|---|---|
| 10 Hz | 73.83, -0.05 | 73.84, -0.05 | 73.83, -0.45 | 73.84, -0.45 |
| 100 Hz | 73.83, -0.47 | 73.84, -0.47 | 73.80, -4.45 | 73.81, -4.46 |
| 1 kHz | 73.80, -4.71 | 73.81, -4.72 | 71.77, -37.89 | 71.78, -37.93 |
| 10 kHz | 71.58, -39.48 | 71.58, -39.56 | 55.94, -82.69 | 55.93, -82.70 |
| 100 kHz | 55.45, -83.17 | 55.44, -83.19 | 36.01, -89.35 | 36.00, -89.35 |
| 1 MHz | 35.52, -90.21 | 35.50, -90.23 | 16.00, -90.81 | 16.00, -90.82 |
| 3 MHz | 25.96, -92.48 | 25.94, -92.52 | 6.45, -92.62 | 6.45, -92.66 |
| 10 MHz | 15.34, -98.83 | 15.32, -98.94 | -4.16, -98.65 | -4.17, -98.77 |
| 30 MHz | 4.61, -113.28 | 4.57, -113.55 | -14.85, -112.77 | -14.87, -113.05 |
| 100 MHz | -10.78, -126.42 | -10.83, -126.83 | -30.15, -125.98 | -30.18, -126.42 |

Every case meets its limit, so no case is listed as a miss. The largest differences are 0.05 dB in magnitude and 0.44 degrees in phase, the latter at 100 MHz with 50 pF, where the netlist has poles and zeros that the model leaves out. The model's gain, GBW and margins are also those of the sizing file's [predicted.tt] table, because both come from the same tables and equations.

## What the model leaves out

The model is linear and holds the tt operating point alone. You must use the transistor netlist for anything below:

- other corners, temperatures and supply voltages, and any dependence of the figures on VDD or on the reference current
- slew rate, output swing, the limits of the input common-mode range, and every other large-signal effect
- input capacitance, input offset and mismatch, noise, and the supply path (PSRR)
- the common-mode gain from the input, because only the input difference drives the first stage
- the dynamics of the output common mode, which is held by a conductance without the capacitance that a common-mode disturbance sees
- poles and zeros of the transistor netlist above the cascode pole, and any feedforward through Cgd other than the two transcapacitance delays

## Tests

tests/test_verilog_a.py runs in `make test`, which builds the netlist and the model first. It holds the regenerated values to the sizing file's predictions and the committed file to the regenerated values, checks that the text is repeatable and undated, refuses a missing sizing and one whose operating point lies outside the tables, compiles the committed file, refuses a garbled file with OpenVAF's message and a missing openvaf with a clear one, and compares the DC gain and the GBW at 5 pF of the model in ngspice with a hand calculation from the file's own values (gm1 R1 gm5 R2 and the crossing of (16)) within 0.05 dB and 2 percent. It then runs the comparison above at both loads.
