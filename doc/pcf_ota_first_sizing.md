# pcf_ota first sizing

This note derives the hand-written first sizing of pcf_ota, the fully differential two-stage amplifier with positive capacitive feedback compensation described in boxsizer architecture, section "Amplifier pcf_ota". It was the design until `boxsizer size` replaced it (see the note "pcf_ota sizing"). The file is kept in tests/cases/sizing/hand.toml, and its values are the start of the search in designs/pcf_ota/spec.toml. The runs below were made on it while it was designs/pcf_ota/sizing.toml, and the decks in benches/devices now include the netlist of the generated sizing, so rerunning them gives other figures. You can follow the calculation group by group, rerun every figure with the decks in benches/devices, and compare the hand estimate with the exploratory schematic simulation at the end.

Equation numbers refer to section 2 of High gain two-stage amplifier with positive capacitive feedback compensation (the PCF paper). All transistors are sg13_hv_nmos and sg13_hv_pmos, and both compensation capacitors are cap_cmim.

## Runs

Every figure below names one of these runs. Run them from benches/devices after you copy the kit's .spiceinit beside the decks, because the decks can't include it.

```
cd benches/devices
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK=ihp-sg13g2 ngspice -b op_points.sp
```

| run | command | prints |
|---|---|---|
| curves | `PDK=ihp-sg13g2 ngspice -b op_points.sp` | gm/ID, ID/W, gds/ID, VTH and VDSAT over VGS at tt and 27 C, one finger of each group at its own length, drain and body bias |
| amp op | `PDK=ihp-sg13g2 ngspice -b amp_op.sp` | node voltages, supply current and the operating point of every device at tt with the outputs held balanced by the servo |
| ac tt | `PDK=ihp-sg13g2 ngspice -b amp_ac_tt.sp` | saturation margins, signed DC gain, GBW and phase margin at 5, 10, 20, 30 and 50 pF |
| ac ss_hot, ac ff_cold, ac sf_hot, ac fs_cold | `PDK=ihp-sg13g2 ngspice -b amp_ac_ss_hot.sp` and so on | the same at the other corners of the specification |

The amplifier decks include build/pcf_ota/pcf_ota.spice, the schematic netlist that `make netlist` writes from the sizing file, so run `make netlist` first. The hand estimate of the transfer function (16) was evaluated at each load with a few lines of Python that are not part of the tool.

## Targets

The limits are those of the locked specification. The sizing aims at the tt column, which leaves room for wiring and extraction.

| row | limit | target at tt |
|---|---|---|
| DC gain | at least 70 dB | 73 dB or more |
| GBW at 5 pF on each output | at least 20 MHz | 24 MHz or more |
| phase margin at 5 to 50 pF | at least 50 degrees | 55 degrees or more |
| supply current, reference included | at most 400 uA | 380 uA or less |
| saturation margin (VDS above VDSAT) | none | 100 mV on every device |
| bound (24) at 5 pF | none | met with R1 three times its nominal value |
| R2 | none | near 2 MOhm or below |
| gate area, all devices | none | below 2500 um2 |
| both Cc | none | below 2000 um2 |

## Branch currents

The 10 uA reference flows in MB1, and every bias current is a whole number of fingers of MB1's size (4 um, L = 1 um).

| branch | devices | fingers | current |
|---|---|---|---|
| reference | MB1 | 1 | 10 uA |
| first-stage tail | Mt1 | 25 | 250 uA |
| second-stage tail | Mt2 | 8 | 80 uA |
| cascode bias | MB2 into MB3 | 1 | 10 uA |
| total | | | 350 uA |

The first stage takes most of the current because gm1 sets both the gain and the bandwidth. With gm5R1 capped by bound (24) and R2 capped by the load mismatch, the DC gain (3) equals gm1 R2 times gm5R1, and above p2 and the zero the transfer function (16) falls as gm1 Cc / ((C2 + CL)(C1 + Cc) + C1 Cc) over s, which fixes the GBW at 5 pF. The second stage keeps 40 uA a side, as in the budget of the architecture. The cascode bias needs only 10 uA, so 20 uA of the budget's 30 uA for bias branches is not spent.

## Operating voltages and headroom

The second stage sets the voltages, as boxsizer architecture, section "Headroom" explains. M5 is the tight device. Its margin is TAIL2 less N3 less VDSAT5, where TAIL2 is N1 plus the source-gate voltage of M5 and N3 is VCAS plus that of M7. VCAS can't go much lower, because MB3 already runs at gm/ID 16.7 and needs 30 um for 10 uA. N1 is therefore raised by running M3a and M3b in strong inversion (gm/ID 4.8), and M7 runs at the kit's shortest length and gm/ID 10.7 to keep its source-gate voltage low, which matters because its source-body bias is 1.4 V. The output common mode follows from the load gm/ID (3.24), and it leaves M7 almost 0.5 V of margin at tt.

| node | set by | plan from curves | amp op |
|---|---|---|---|
| N1, N2 | VGS of M3a at gm/ID 4.8 | 1.04 V | 1.039 V |
| TAIL1 | 1.0 V plus VSG of M1 | 2.16 V | 2.165 V |
| TAIL2 | N1 plus VSG of M5 | 2.35 V | 2.336 V |
| VCAS | VGS of MB3 at gm/ID 16.7 | 0.67 V | 0.665 V |
| N3, N4 | VCAS plus VSG of M7 | 1.89 V | 1.884 V |
| OUTP, OUTN | VGS of M9a at gm/ID 3.24 | 1.23 V | 1.231 V |
| IBIAS | VSG of MB1 | 2.26 V | 2.257 V |

The smallest margins at tt from the run amp op are 0.209 V on M5 and M6, 0.487 V on M7 and M8, and 0.536 V on MB3. Every other device has more than 0.68 V.

## Device groups

For each group you pick gm/ID, read ID/W at that gm/ID from the run curves, and divide the device current by it. The curve of each group is taken at the drain and body bias that the group sees in the amplifier, because the body effect of the PMOS devices is large (VTH of the pair is 1.06 V at 1.1 V of source-body bias against 0.67 V for the mirror). The last column gives gm/ID of the sized devices in the amplifier from the run amp op.

| group | devices | model, L | curve bias | gm/ID (curves) | ID/W in uA/um (curves) | gds/ID in 1/V (curves) | VDSAT (curves) | current | W = I/(ID/W) | W drawn | gm/ID (amp op) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pair | M1, M2 | pmos, 0.6 um | VSD 1.1 V, VSB 1.1 V | 12.3 | 0.458 | 0.063 | 0.149 V | 125 uA | 273 um | 280 um, 56 x 5.0 | 12.33 |
| load1a | M3a, M4a | nmos, 1 um | VDS 1.04 V | 4.8 | 9.42 | 0.059 | 0.329 V | 74.5 uA | 7.9 um | 7.8 um, 2 x 3.9 | 4.78 |
| load1b | M3b, M4b | nmos, 1 um | VDS 1.04 V | 4.8 | 9.42 | 0.059 | 0.329 V | 50.5 uA | 5.4 um | 5.3 um, 2 x 2.65 | 4.72 |
| driver | M5, M6 | pmos, 0.6 um | VSD 0.45 V, VSB 1.0 V | 6.2 | 2.24 | 0.123 | 0.244 V | 40 uA | 17.8 um | 18 um, 2 x 9.0 | 6.21 |
| cascode | M7, M8 | pmos, 0.4 um | VSD 0.65 V, VSB 1.4 V | 10.7 | 1.056 | 0.183 | 0.168 V | 40 uA | 37.9 um | 40 um, 8 x 5.0 | 10.77 |
| load2a | M9a, M10a | nmos, 14 um | VDS 1.23 V | 3.24 | 1.436 | 0.0035 | 0.486 V | 20 uA | 13.9 um | 14 um, 2 x 7.0 | 3.24 |
| load2b | M9b, M10b | nmos, 14 um | VDS 1.23 V | 3.24 | 1.436 | 0.0035 | 0.486 V | 20 uA | 13.9 um | 13.93 um, 2 x 6.965 | 3.24 |
| ref, tail1, tail2, casbias | MB1, Mt1, Mt2, MB2 | pmos, 1 um | VSD 1.0 V, VSB 0 | 4.77 | 2.51 | 0.0116 | 0.283 V | 10 uA a unit | 4.0 um | 4 um a unit, 1 finger | 4.77 |
| casdiode | MB3 | nmos, 1 um | VDS 0.67 V | 16.7 | 0.367 | 0.152 | 0.129 V | 10 uA | 27.3 um | 30 um, 4 x 7.5 | 16.72 |

The reasons for each gm/ID are as follows. The pair runs in moderate inversion for gm1 = 1.54 mS, which sets the gain and GBW. The first-stage loads set N1. The driver's gm/ID of 6.2 gives gm5 = 248 uS with a VDSAT that TAIL2 can afford. The cascode and MB3 run near weak inversion for low gate-source voltages. The second-stage loads are in strong inversion for the mismatch reason given below. The mirror's VDSAT of 0.28 V leaves Mt2 0.35 V of margin at ss_hot (3.0 V).

Every finger is between 2 and 10 um wide. The pair has four units a device for its 2 x 2 common centroid, the loads, driver and cascode have two, and Mt1, Mt2 and MB2 have 25, 8 and 1 fingers of MB1's size, drawn as 5, 2 and 1 units.

## Load ratios

With equal loads, (11) gives R1 = 1/(gds1 + gds3a + gds3b) = 65.7 kOhm from the curves, and gm5R1 would be 16. Bound (24) at 5 pF with three times that R1 would fail by a factor of eight. M3b is therefore made narrower than M3a, as section 2.2 of the PCF paper allows, and R1 follows (1) with the mismatch term gm3a minus gm3b now a designed value. The target is gm5R1 = 1.9. Bound (24) is tightest at ss_hot, where cap_cmim is wcs (Cc = 1.12 pF) and (C2 + CL)/Cc = 5.56 at 5 pF with the tt value of C2, so three times R1 allows gm5R1 up to 2.19. In the amplifier gm5R1 comes out about 5 % above the curve estimate, because the 2.65 um fingers of M3b carry more current per um than the 3.9 um finger of the curve. The target R1 = 1.9/248 uS = 7.66 kOhm needs gm3a minus gm3b = 115 uS, that is 24 uA more in M3a than in M3b at gm/ID 4.8, which gives the 7.8 and 5.3 um of the table.

With equal second-stage loads, (12) gives R2 = 7.21 MOhm in parallel with the 15.8 MOhm of the cascode, or 4.95 MOhm. That is far above the 2 MOhm of the architecture, and the load mismatch would make it negative. The sigma of gm9a minus gm9b is 89 nS (see "Mismatch"), so 4.5 sigma is 0.40 uS against a nominal output conductance of 0.20 uS. A longer or larger load does not help at a fixed current and gm/ID, because the load conductance and the sigma of the gm difference both scale as 1/L. M9b and M10b are therefore 0.5 % narrower than M9a and M10a (fingers of 6.965 um against 7.0 um), which adds a designed gm9a minus gm9b of 0.33 uS and brings R2 to 1.9 MOhm. Note that a width error of 0.1 % between the two groups moves the output conductance by 12 %. The layout must draw both finger widths exactly and interleave the two groups.

## Small-signal estimate

The hand column uses gm and gds from the run curves at the planned currents. Only gmb7 and the capacitances come from the run amp op, because the curves don't print them. The amp op column puts the small-signal values of the sized amplifier into the same equations.

| quantity | equation | hand | amp op |
|---|---|---|---|
| gm1 | | 1.538 mS | 1.542 mS |
| R1 with equal loads | (11) | 65.7 kOhm | 64.8 kOhm |
| gm3a minus gm3b | | 114.6 uS | 107.6 uS |
| R1 | (1) | 7.71 kOhm | 8.13 kOhm |
| gm1R1 | | 11.85 | 12.54 |
| gm5 | | 248 uS | 248 uS |
| gm5R1 | | 1.91 | 2.02 |
| r07 + r05(1 + (gm7 + gmb7) r07) | (12) | 15.8 MOhm | 16.2 MOhm |
| r09a/2 | (12) | 7.21 MOhm | 7.23 MOhm |
| R2 with equal loads | (12) | 4.95 MOhm | 5.00 MOhm |
| gm9a minus gm9b | | 0.325 uS | 0.336 uS |
| R2 | (2) | 1.90 MOhm | 1.87 MOhm |
| gm5R2 | | 471 | 463 |
| DC gain | (3) | 74.9 dB | 75.3 dB |

The capacitances follow (8) and (10) with the operating point of the run amp op. Cgs is cgg less the drain overlap, Cgd is the drain overlap and Cdb is the drain junction. Cc is 26 x 26 um of cap_cmim at 1.5 fF/um2 plus 40 aF/um of edge.

| node | main parts | total |
|---|---|---|
| C1 at N1 | Cdb1 + Cgd1 = 81 fF, Cgs5 + 2 Cgd5 = 36 fF, Cgs3a + Cgs4b = 33 fF, the rest 9 fF | 158.5 fF |
| C2 at OUTP | Cgs9a + Cgs10b = 1194 fF, drains and Miller terms 34 fF | 1228.5 fF |
| Cc | 676 um2 | 1018 fF |
| cascode node N3 | Cgs7, Cdb7, Cdb5, Cgd5 | 44.9 fF |

The cascode-node pole (gm7 + gmb7)/C(N3) lies at 1.97 GHz and costs about one degree at the 5 pF crossover. The table gives the poles (22) and (25), the zero gm5/Cc and the crossover of (16) with the cascode pole added, all from the hand values.

| CL | p1 (22) | p2 (25) | zero gm5/Cc | A0 p1 | GBW from (16) | phase margin from (16) |
|---|---|---|---|---|---|---|
| 5 pF | 15.8 kHz | 14.6 MHz | 38.8 MHz | 88.3 MHz | 42.6 MHz | 65.4 deg |
| 10 pF | 8.14 kHz | 15.9 MHz | 38.8 MHz | 45.4 MHz | 27.8 MHz | 64.6 deg |
| 20 pF | 4.13 kHz | 16.7 MHz | 38.8 MHz | 23.0 MHz | 17.5 MHz | 67.4 deg |
| 30 pF | 2.77 kHz | 17.0 MHz | 38.8 MHz | 15.4 MHz | 12.9 MHz | 70.7 deg |
| 50 pF | 1.67 kHz | 17.2 MHz | 38.8 MHz | 9.3 MHz | 8.53 MHz | 75.8 deg |

At 5 pF the crossover lies well above p2, and A0 times p1 overstates the GBW by a factor of two. This is why GBW must come from (16), as finding 4 of the design review of the architecture requires. The phase margin is smallest near 10 pF. A larger gm5R1 buys gain at the cost of margin there, at about one degree for each 0.1 of gm5R1.

Bound (24) at 5 pF reads (C2 + CL)/Cc = 6.12 against gm5R1 minus 1 = 0.91 at tt. With three times R1 the right side is 4.74, so the bound holds, and it keeps holding for Cc up to 1.32 pF. With the amp op values (gm5R1 = 2.02) it is 5.05 against 6.12.

## Mismatch

The sigma of a gm difference is taken with the outputs balanced, so each device sees the same VGS. For one device, sigma(gm)/gm is the root sum of squares of S times sigma(VTH) and sigma(beta)/beta, where S = d ln(gm)/d VGS is read from the run curves (2.66/V for load1, 1.81/V for load2), sigma(VTH) = 7 mV um/sqrt(WL) and sigma(beta)/beta = 0.5 % um/sqrt(WL) are the sg13_hv_nmos mismatch parameters of the kit, and the two devices of a difference add in quadrature.

| difference | sigma | 4.5 sigma | nominal conductance | result at 4.5 sigma |
|---|---|---|---|---|
| gm3a minus gm3b | 3.17 uS | 14.3 uS | 123 uS (1/R1) | R1 rises to 9.19 kOhm, 1.13 times, gm5R1 = 2.28 |
| gm9a minus gm9b | 89 nS | 0.40 uS | 0.536 uS (1/R2) | R2 rises to 7.4 MOhm and stays positive |

The values come from the run amp op. At the cold corners the loads run at higher gm/ID and the margin shrinks. Scaling S with gm/ID from the runs ac ff_cold and ac fs_cold gives a nominal output conductance of 5.2 sigma, against 6.0 sigma at tt and 7.7 sigma at ss_hot. That cold-corner margin set the 0.5 % width step of load2b.

## Supply current and area

The supply current is the sum of the branch currents, 350 uA, and the run amp op reads 350.3 uA. The sum of the gate areas and both capacitors are as follows.

| group | gate area |
|---|---|
| pair (2 devices) | 336.0 um2 |
| load1a, load1b | 15.6 um2, 10.6 um2 |
| driver, cascode | 21.6 um2, 32.0 um2 |
| load2a, load2b | 392.0 um2, 390.0 um2 |
| tail1, tail2 | 100.0 um2, 32.0 um2 |
| ref, casbias, casdiode | 4.0 um2, 4.0 um2, 30.0 um2 |
| all devices, without dummies | 1367.8 um2 |
| both Cc | 1352 um2 |

## Exploratory simulation at tt

The table compares the hand estimate with the schematic simulation of the sized amplifier. Gains are signed and read at the block's own pins.

| figure | hand | simulation | run |
|---|---|---|---|
| DC gain | 74.9 dB | 75.20 dB | ac tt |
| GBW at 5 pF | 42.6 MHz | 41.37 MHz | ac tt |
| phase margin at 5 pF | 65.4 deg | 62.48 deg | ac tt |
| phase margin at 10 pF | 64.6 deg | 61.66 deg | ac tt |
| phase margin at 20 pF | 67.4 deg | 64.51 deg | ac tt |
| phase margin at 30 pF | 70.7 deg | 67.94 deg | ac tt |
| phase margin at 50 pF | 75.8 deg | 73.35 deg | ac tt |
| GBW at 50 pF | 8.53 MHz | 8.78 MHz | ac tt |
| supply current | 350 uA | 350.3 uA | amp op |
| R1 | 7.71 kOhm | 8.13 kOhm | amp op |
| R2 | 1.90 MOhm | 1.87 MOhm | amp op |
| gm5R1 | 1.91 | 2.02 | amp op |
| smallest saturation margin | 0.22 V (M5) | 0.209 V (M5) | amp op |

The simulation reads 2.5 to 3 degrees less phase margin than (16) with the cascode pole. The difference was not traced further.

## Corners

The corners move the node voltages by up to 0.2 V but leave the small-signal figures almost unchanged. The mirrored currents stay within 0.4 %, and R1 and R2 move opposite to the gm that multiplies them, because both are set mainly by a designed gm difference.

| corner | DC gain | GBW at 5 pF | smallest phase margin | supply current | smallest saturation margins | run |
|---|---|---|---|---|---|---|
| ss_hot | 75.45 dB | 33.99 MHz | 61.68 deg at 10 pF | 349.2 uA | M5 0.233 V, M7 0.270 V, Mt2 0.348 V | ac ss_hot |
| ff_cold | 75.05 dB | 47.89 MHz | 60.71 deg at 10 pF | 351.3 uA | M5 0.203 V, MB3 0.555 V | ac ff_cold |
| sf_hot | 75.50 dB | 35.61 MHz | 60.52 deg at 10 pF | 350.0 uA | M7 0.193 V, M5 0.249 V | ac sf_hot |
| fs_cold | 74.81 dB | 45.71 MHz | 61.87 deg at 10 pF | 350.7 uA | M5 0.188 V, MB3 0.579 V | ac fs_cold |

At ss_hot the outputs rise to 1.325 V and N3 falls to 1.794 V, so M7 loses most of its margin while M5 gains a little. At sf_hot M7 is the tightest device, at 0.193 V. If the extracted layout shifts the output common mode upward, check M7 at the hot corners first.

Two modelling hazards showed up in these runs. If you draw the pair as one 280 um finger (ng = 1 on XM1 and XM2 of the netlist), its gate resistance rises from 16 Ohm to 1.6 kOhm, and the phase margin at 5 pF reads 49.1 degrees instead of 62.5 in the run ac tt and 45.3 instead of 61.0 in the run ac ff_cold. With Rint at 1e12 Ohm in amp_bench.sp, which gives the servo a DC loop gain of 1e6, the operating point at tt and at ss_hot converged to false latched states that drew 2.6 mA and 1.1 mA. The benches therefore use 1e9 Ohm. Monte Carlo and noise were tried only with scratch decks outside the repository, so their figures are not given here. CMRR, PSRR and transient runs were not made. All of them are left to the sign-off benches.

## Measured on the extracted layout

The figures below come from `signoff run signoff/pcf_ota.toml` in `bash .ci/run` on a clean clone, which simulates the benches ac and op on the netlist that signoff extracts from the layout with "rc" parasitics (its report build/signoff/pcf_ota/spec/values.csv). The first five corners are those of the specification, the other six are the crossings that signoff/pcf_ota.toml adds. Every binding row that these benches read is met at every corner. That run had no Monte Carlo bench yet. The Monte Carlo rows and the other benches are reported in the note "pcf_ota benches".

| corner | DC gain (dB) | GBW at 5 pF (MHz) | PM at 5 pF (deg) | PM at 50 pF (deg) | least PM (deg) | GBW at 50 pF (MHz) | supply current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 76.08 | 37.30 | 59.5 | 71.2 | 58.8 at 10pF | 8.55 | 349.6 |
| ss_hot | 76.27 | 30.66 | 60.3 | 70.3 | 59.0 at 10pF | 7.06 | 348.6 |
| ff_cold | 75.93 | 43.16 | 58.0 | 71.1 | 57.8 at 10pF | 10.00 | 350.5 |
| sf_hot | 76.30 | 32.14 | 58.5 | 70.3 | 57.8 at 10pF | 7.47 | 349.4 |
| fs_cold | 75.70 | 41.19 | 59.8 | 71.0 | 59.0 at 10pF | 9.47 | 349.9 |
| ss_cold | 76.86 | 40.77 | 59.9 | 68.6 | 58.2 at 10pF | 9.58 | 347.8 |
| ff_hot | 75.47 | 32.69 | 57.9 | 72.0 | 57.9 at 5pF | 7.48 | 349.7 |
| ss_hot_bcs | 76.27 | 31.55 | 57.8 | 71.5 | 57.7 at 10pF | 7.23 | 348.6 |
| ff_cold_wcs | 75.93 | 41.99 | 60.5 | 69.9 | 59.1 at 10pF | 9.76 | 350.5 |
| sf_cold | 77.13 | 42.71 | 58.1 | 68.5 | 56.9 at 10pF | 10.16 | 348.6 |
| fs_hot | 75.38 | 31.31 | 60.0 | 72.3 | 59.6 at 10pF | 7.07 | 350.6 |

The bounding box of the layout, guard ring included, is 10474 um2 in the same run (the limit is 12000 um2). Against the schematic at tt (run ac tt), the extracted netlist reads 4.1 MHz less GBW at 5 pF (37.3 against 41.4 MHz), 3.0 degrees less margin at 5 pF (59.5 against 62.5 degrees) and 0.9 dB more gain (76.1 against 75.2 dB). The parasitics behind each difference were not traced.
