# pcf_ota equations

boxsizer.pcf codes the small-signal analysis of section 2 of High gain two-stage amplifier with positive capacitive feedback compensation (the PCF paper) for pcf_ota. Every function takes plain numbers in siemens, ohms, farads and rad/s, so you can feed it values from the device tables, from an operating point or from the paper. The optimiser sizes the amplifier from these functions, and the tests below hold them to a sympy solution of the node equations, to an ngspice macromodel and to Table 2 of the paper.

Equation numbers refer to the PCF paper. Node names are those of boxsizer.blocks.pcf_ota.topology.

## Small-signal model

The differential half circuit of Fig. 5b has two nodes, the first-stage output N1 (R1 and C1) and the output (R2, C2 and the load CL). The compensation capacitor Cc1 joins N1 to OUTN, and Cc2 joins N2 to OUTP. A rise on INP lowers the current of M1, so N1 falls, M5 conducts more and OUTP rises. With V1 = V(N1) - V(N2), Vod = V(OUTP) - V(OUTN) and Vid = V(INP) - V(INN), the currents leaving N1 and OUTP give the node equations (13) and (14):

    gm1 Vid + V1/R1 + s C1 V1 + s Cc (V1 + Vod) = 0
    gm5 V1 + Vod/R2 + s (C2 + CL) Vod + s Cc (Vod + V1) = 0

The Cc term adds V1 and Vod because each capacitor joins a node to the output of the other half, which moves in antiphase. Solving both gives (16) with alpha and beta of (17) and (18), and a positive DC gain gm1 R1 gm5 R2, so OUTP follows INP.

The paper leaves out the cascode node N3. boxsizer.pcf adds it as a pole (gm7 + gmb7)/C3 on the current of M5 only, because the current fed back through Cc does not pass the cascode. Replacing gm5 with gm5/(1 + s tau) in (14), with tau = C3/(gm7 + gmb7), gives

    N(s) = A0 (1 + (s/z)(1 + s tau))
    D(s) = (1 + s tau)(1 + alpha s + beta s^2) + tau gm5 R1 R2 Cc s^2

with z = gm5/Cc and A0 = gm1 R1 gm5 R2. With C3 = 0 this is exactly (16).

### Transconductance delays

PSP gives each device a transcapacitance Cdg between the gate voltage and the drain charge, which is not the gate-drain capacitance. The drain current of a common-source device then follows gm (1 - s Cdg/gm), a right-half-plane zero that (16) leaves out. `polynomials`, `transfer` and `polynomials_many` take it as `input_delay` (Cdg/gm of M1) and `driver_delay` (Cdg/gm of M5, plus Cdg/(gm7 + gmb7) of M7 as a first-order estimate of the cascode's own delay). Both default to zero, which gives the forms above. With gm5 (1 - s t5)/(1 + s tau) in (14) and gm1 (1 - s t1) at the input,

```
N(s) = A0 (1 - s t1) (1 + s (Cc/gm5 - t5) + s^2 tau Cc/gm5)
D(s) = (1 + s tau)(1 + alpha s + beta s^2) + (tau + t5) gm5 R1 R2 Cc s^2
```

test_transconductance_delays_against_the_node_equations in tests/test_pcf_many.py solves the three node equations of the half circuit directly at ten frequencies and agrees to 1e-9. Two trial sizings of the optimiser were checked at tt with 5 pF, feeding (16) the device values of the transistor-level operating point. In the first, the schematic simulation read 64.0 degrees of margin, and (16) read 66.3 without the delays, 64.9 with those of M1 and M5, and 63.7 with the cascode's as well. In the second (GBW 72 MHz) the simulation read 53.1 degrees and (16) with all three delays 53.35.

## Small-signal values

`SmallSignal` holds the values of one sizing at one corner. The load CL is passed to each function separately, so that you can evaluate every load of the specification from one set.

| field | meaning |
|---|---|
| gm1, gds1 | input pair M1/M2 |
| gm3a, gds3a | first-stage diode load M3a/M4a |
| gm3b, gds3b | first-stage cross-coupled load M3b/M4b |
| gm5, gds5 | second-stage driver M5/M6 |
| gm7, gmb7, gds7 | cascode M7/M8 |
| gm9a, gds9a | second-stage diode load M9a/M10a |
| gm9b, gds9b | second-stage cross-coupled load M9b/M10b |
| c1, c2 | capacitance at N1 and at OUTP, without Cc and CL |
| cc | each compensation capacitor |
| c3 | capacitance at the cascode node N3, zero to leave the node out |

Its properties `r1`, `r2`, `cascode_pole` and `dc_gain` apply (1), (2) and (3).

## Functions

Poles and the zero are returned as signed locations in the s-plane, negative in the left half plane, as the paper writes them. Table 2 of the paper lists their magnitudes.

| function | computes | paper |
|---|---|---|
| `r1` | first-stage output resistance with the mismatch term gm3a - gm3b | (1) |
| `r1_nominal` | ro1 parallel to ro3a/2, for equal loads | (11) |
| `cascode_resistance` | ro7 + ro5 (1 + (gm7 + gmb7) ro7) | term of (2) and (12) |
| `r2` | second-stage output resistance with the mismatch term gm9a - gm9b | (2) |
| `r2_nominal` | ro9a/2 parallel to the cascode, for equal loads | (12) |
| `c1` | capacitance at N1, with the halves M3a and M3b kept apart | (8), (9) |
| `c2` | capacitance at OUTP, with M9a and M9b kept apart | (10) |
| `dc_gain` | signed gm1 R1 gm5 R2 | (3) |
| `cm_gain` | common-mode gain from the inputs to each output | (5) |
| `psrr_plus` | differential gain over the supply gain | (6), (7) |
| `net_output_capacitance` | C2 + CL + Cc (1 - gm5 R1) | bracket of (17), (22), (23) |
| `alpha`, `beta` | coefficients of the denominator of (16) | (17), (18) |
| `zero` | -gm5/Cc | (16) |
| `p1` | dominant pole | (22) |
| `p2` | non-dominant pole, -alpha/beta | first form of (25) |
| `stability_slack`, `meets_bound` | (C2 + CL)/Cc - (gm5 R1 - 1), met above zero | (24) |
| `polynomials`, `transfer` | numerator, denominator and value of the transfer function with the cascode node | (16) |
| `response` | complex gain of a `SmallSignal` at frequencies in Hz | (16) |
| `gbw`, `phase_margin` | unity-gain frequency in Hz and phase margin in degrees | from (16) |
| `poles`, `is_stable` | every pole of the full transfer function, and whether all lie in the left half plane | from (16) |

A missing argument or field, a value that is not a number or not finite, and a negative conductance or capacitance raise `PcfError` with the name of the value. R1, R2 and the gains can be negative, because load mismatch can invert a stage. An R1 or R2 whose conductances cancel exactly also raises `PcfError`.

## GBW and phase margin

The crossover of pcf_ota usually lies above the first-stage pole p2, so GBW follows A0 p1 p2/z rather than A0 p1. With the values of Table 1 at 5 pF, A0 p1 is 292 MHz while (16) crosses unity at 95.5 MHz. GBW must therefore never be estimated from A0 times p1 alone.

`gbw` and `phase_margin` find every crossing of unity gain as the positive roots of |N(jw)|^2 - |D(jw)|^2, with no frequency grid. GBW is the first falling crossing, as the ac bench reads it. The phase is summed over the zeros and poles, so it is continuous from DC, and the margin is 180 degrees plus the phase at each crossing. Where the gain comes back above unity, the least margin over all crossings is returned, because a closed loop can fail at a later crossing. An inverted gain starts from positive feedback, so its margin is counted from zero, as in the ac bench, and reads negative. A gain that never falls through unity raises `PcfError`.

The margin is meaningful only for a stable open loop. Check `is_stable` first, or bound (24) at the smallest load.

## Stability

Bound (24) follows from (23) by dropping the (Cc + C1) R1 term of (17), so it is slightly conservative. On the bound itself alpha is still positive and the poles are in the left half plane. Just past it, the full transfer function has a pole in the right half plane while R1 is still positive. This is the case of finding 2 of the design review, which the Monte Carlo row mc_unstable is there to catch. `is_stable` tests the poles directly and is the exact condition.

R1 of (1) changes sign where gm3b equals the sum gds1 + gds3a + gds3b + gm3a. Past that point the DC gain is negative and the open loop has a pole in the right half plane, which is the latched first stage.

## Where the paper's text differs

(8) writes the Miller factor of Cgd3b as 1 - 1/Aa. The capacitor joins N1 and N2, like Cgd4b, so the node equation gives 1 - Aa. Both are 2 at the differential Aa = -1, so (9) stands, and `c1` codes the factor 2 for both (test_miller_factor_of_cgd3b).

(9) and (10) assume that the two halves of each load are equal. pcf_ota draws M3b narrower than M3a on purpose, so `c1` and `c2` take the gate and drain capacitances of each half separately and reduce to (9) and (10) when they are equal. `c1` also takes the gain Ab from N1 to N3, which the paper sets to -1. In a cascoded stage Ab is nearer -gm5/(gm7 + gmb7), so pass the value of your sizing.

(25) gives two forms of p2. `p2` codes the first, -alpha/beta, which reproduces Table 2 (83.851 against 83.855 Mrad/s). The second, approximate form gives 83.743 Mrad/s.

(6) is coded as printed. With the values of Table 1 its supply gain is 0.981, and PSRR+ comes out 0.17 dB above the 82.98 dB that Table 2 takes from (7), where the supply gain is rounded to 1. The paper's simulation reads 83.2 dB. The reference text does not show Fig. 4c, so (6) is checked only against Table 2.

The model of (14), and so every function here, takes the current that the cascode delivers to the output as gm5 V1. With a finite ro5 the cascode passes only (gm7 + gmb7 + gds7)/(gm7 + gmb7 + gds7 + gds5) of it. That fraction is 0.9913 in the first sizing and 0.9465 with the values of Table 1 (test_cascode_passes_most_of_gm5). If you need the difference, fold the fraction into gm5 before you call the functions.

## Comparisons

Each comparison runs in `make test`. The figures below were read from the output of the commands given, run in the project root with `-s` so that the tests print their errors.

| comparison | reference | sets | worst error | command |
|---|---|---|---|---|
| node equations | sympy solution of the full differential circuit, with Cc1, Cc2 and the devices placed on the nets of boxsizer.blocks.pcf_ota.topology, cascode node included | 5, at ten frequencies from 1 kHz to 1 GHz | 8.9e-16 in magnitude, 2.5e-14 degrees in phase | `python3 -m pytest -q -s tests/test_pcf.py -k sympy_agrees` |
| macromodel | ngspice AC of the VCCS, R and C macromodel in tests/cases/pcf_macromodel.sp, built from the device values | 5, at the same frequencies | 4.0e-6 in magnitude, 1.0e-4 degrees in phase | `python3 -m pytest -q -s tests/test_pcf_macromodel.py` |
| GBW and margin | unity crossing and phase of the same ngspice runs | 5 | 8.5e-7 in GBW, below 1e-4 degrees in margin | `python3 -m pytest -q -s tests/test_pcf_macromodel.py -k gbw` |
| Table 2 | estimated column of Table 2 from the values of Table 1 | 1 | see below | `python3 -m pytest -q -s tests/test_pcf.py -k paper` |
| paper's simulation | GBW and margin of section 3 and Table 3 of the paper | 1, at 5 to 50 pF | see below | `python3 -m pytest -q -s tests/test_pcf.py -k gbw_is_not` |

The limits are 2 percent in magnitude and 2 degrees in phase for both transfer-function comparisons, and 2 percent and 1 degree for GBW and margin. The sympy solution is exact up to floating point, because the circuit that it solves is the same model. What it checks is the algebra of (16) to (18) and the signs, since the capacitors and the transistors' terminals are taken from the topology. The ngspice figures are limited by its seven printed digits. The macromodel's elements are also checked against the topology (test_macromodel_follows_topology). Separate sympy tests derive (1) and (2) from the load devices and the cascode on their nets, and (8) to (10) from the device capacitances.

The five sets are in tests/cases/pcf_values.toml.

| set | gm5R1 | load |
|---|---|---|
| paper_table1 | 1.93 | 5 pF |
| first_sizing_5p | 1.90 | 5 pF |
| first_sizing_50p | 1.90 | 50 pF |
| low_gm5r1_20p | 0.46 | 20 pF |
| high_gm5r1_10p | 5.00 | 10 pF |

### Table 2 of the paper

Table 1 of the paper with C1 = 325 fF, C2 = 137 fF, Cc = 0.75 pF and CL = 5 pF gives the following against the estimated column of Table 2.

| figure | boxsizer.pcf | Table 2, estimated | difference | tolerance in the test |
|---|---|---|---|---|
| A0 | 82.986 dB | 82.98 dB | 0.006 dB | 0.01 dB |
| p1 (22) | 0.1301 Mrad/s | 0.130 Mrad/s | 0.1 % | 0.5 % |
| p2 (25) | 83.851 Mrad/s | 83.855 Mrad/s | 0.005 % | 0.05 % |
| zero gm5/Cc | 280.00 Mrad/s | 277.72 Mrad/s | 0.82 % | 1 % |
| CMRR, (3) over (5) | 125.89 dB | 125.9 dB | 0.01 dB | 0.05 dB |
| PSRR+ (6), (7) | 83.15 dB | 82.98 dB | 0.17 dB | 0.2 dB |

Table 1 gives gm to two or three digits. A0, p1 and p2 agree with gm5 = 0.21 mS, but the zero of Table 2 implies gm5 = 0.2083 mS (or Cc = 0.756 pF), so no rounding of Table 1 matches the zero better than about 0.8 %. p1 is given to three digits, which allows 0.4 %. The PSRR+ difference is explained above.

test_gbw_is_not_a0_times_p1 compares GBW and margin with the paper's own simulation (section 3 and Table 3). The paper's model has no cascode node and rounds gm, so the test allows 10 percent and 5 degrees.

| load | GBW from (16) | simulated | margin from (16) | simulated |
|---|---|---|---|---|
| 5 pF | 95.48 MHz | 88.9 MHz | 72.9 deg | 68.7 deg |
| 10 pF | 55.92 MHz | 53.8 MHz | 66.2 deg | 61.7 deg |
| 20 pF | 34.39 MHz | 34.0 MHz | 61.8 deg | 57.9 deg |
| 50 pF | 18.46 MHz | 18.7 MHz | 63.1 deg | 60.3 deg |

## Planted fault

tests/faults/cc_sign.patch flips the sign of the Cc (1 - gm5 R1) term in `net_output_capacitance`. The [[fault]] entry cc_sign in signoff/pcf_ota.toml applies it to a copy of the project and runs the macromodel comparison, which must fail there with "differs from the macromodel" and pass on the clean copy. `signoff run signoff/pcf_ota.toml --only faults` reports it as caught. The first test of the file checks that boxsizer.pcf is imported from the tree under test, because an installed copy from elsewhere would hide the patch. Run the fault command with `python3 -m pytest`, which puts the project root first on the path.
