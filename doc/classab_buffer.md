# classab_buffer

classab_buffer is a unity-gain buffer with a rail-to-rail output for driving loads off the block, drawn in IHP SG13G2 with the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos and two cap_cmim capacitors. It follows the compact rail-to-rail amplifier of Hogervorst, Tero, Eschauzier and Huijsing (*A compact power-efficient 3 V CMOS rail-to-rail input/output operational amplifier for VLSI cell libraries*, sections III and V), without the constant-gm control of its input pairs. This guide gives its pins, circuit, sizing, files and the figures of the committed sizing, which `boxsizer size designs/classab_buffer/spec.toml` generates. The buffer has no layout yet; every figure here is of the schematic.

## Pins

| pin | direction | use |
|---|---|---|
| VDD | inout | supply, 3.0 to 3.6 V (3.3 V nominal) |
| VSS | inout | ground and substrate |
| INP | in | non-inverting input |
| INN | in | inverting input; the follower ties it to OUT |
| OUT | out | output, for 10 kOhm to VDD/2 in parallel with up to 50 pF |
| IBIAS | inout | reference current: draw 10 uA out of the pin to VSS |

The buffer is an amplifier that its benches wire as a follower (OUT to INN). The input may sit anywhere from 0.5 V to VDD - 0.5 V; the output reaches within 10 mV of each rail into 10 kOhm to VDD/2.

## Circuit

designs/classab_buffer/classab_buffer.sch is generated from designs/classab_buffer/sizing.toml by `boxsizer schematic`, and the symbol classab_buffer.sym is drawn by hand. The device names below are those of the schematic.

- Bias: the PMOS diode MB1 takes the reference current. PMOS mirrors of it feed the NMOS diode MB3 (gate net NB), the long NMOS diode MB5 that sets the NMOS cascode gate VCN, the PMOS tail MTP and the class-AB stack MSN. NMOS mirrors of MB3 feed the long PMOS diode MB7 (VCP), the NMOS tail MTN, the sinks M9 and M10 of the summing stage and the class-AB stack MSP.
- Input: an NMOS pair MN1, MN2 with its tail to VSS and a PMOS pair MP1, MP2 with its tail from VDD. At VDD/2 both conduct; near 0.5 V only the PMOS pair does, and near VDD - 0.5 V only the NMOS pair. Without gm control the unity-gain frequency at VDD/2 is the sum of both.
- Summing stage: a folded cascode. The NMOS pair's drains fold into the sources of the PMOS cascodes M7, M8, and the PMOS pair's drains into the sources of the NMOS cascodes M11, M12. The PMOS mirror M5, M6 takes its gate from the left branch and gives one drive signal on the right. The left branch holds a floating source MPF, MNF, a copy of the class-AB pair, so that both branches see the same voltages.
- Class-AB control: the PMOS MPAB and the NMOS MNAB in parallel between the output gates GP and GN, their gates held by two diode stacks: MND2 over MND1 from VSS (VABN) and MPD2 under MPD1 from VDD (VABP). Each stack with its class-AB transistor and output device forms a translinear loop, VGS(MND1) + VGS(MND2) = VGS(MNAB) + VGS(MNO), and the same for the PMOS. The class-AB bias pair, MND1 and MPD1, sets the quiescent current of the output pair.
- Output: MPO from VDD and MNO to VSS.
- Compensation: CM1 from OUT to FP2 and CM2 from OUT to FN2, the cascode nodes of the summing stage, each a square of cap_cmim whose side the sizing gives.

*classab_buffer: first sizing* gives every device of the first sizing by hand, the branch currents and the hand calculation, and the revision of that sizing that starts the search.

## Quiescent current and its prediction

boxsizer.classab solves the buffer's DC point from the device tables at every corner and crossing: first the bias and the summing stage with both input pairs at VDD/2 (each tail at the VDS that its pair leaves it, each mirror output at its own VDS), then both translinear loops with each output device at VDS = VDD/2 and each class-AB transistor and upper diode at its own VSB. It gives the output pair's current and the whole supply current. It predicts the swing from the output devices in triode, each gate at the far level of the summing stage: the output where the PMOS, its gate at the NMOS cascode's source level, sources the current of 10 kOhm to VDD/2, and the same for the NMOS. The tables start at VDS = 0.1 V, so below it the triode current is extended as a*VDS + b*VDS^2 through the origin and the first two columns; tests/test_classab.py holds it within 3 percent of a direct operating point at 20, 50 and 80 mV.

`boxsizer size` writes these predictions into the sizing file with the sizing, one table [predicted.CORNER] for each corner of signoff/classab_buffer.toml, and `boxsizer predict designs/classab_buffer/sizing.toml` writes them again into a sizing file changed by hand. The benches read them from the committed sizing file, and nothing in the build writes that file: `make size` writes its own copy into build/classab_buffer, which signoff holds equal to the committed one. The op bench prints iq_ua, and its post script benches/classab_buffer/iq_ratio.py divides it by the stored supply_ua of the same corner for iq_ratio, which the specification holds within 0.75 to 1.25. A changed circuit is thus measured against the prediction stored before the change.

## Files

| file | holds |
|---|---|
| designs/classab_buffer/sizing.toml | the generated sizing, the loop model's figures and the stored predictions |
| designs/classab_buffer/classab_buffer.sch, .sym | the generated schematic and the drawn symbol |
| designs/classab_buffer/spec.toml | the input of the sizing tool, with the revised first sizing as the start of the search |
| boxsizer/blocks/classab_buffer/ | the buffer's topology, its block module for the search and its loop model |
| benches/classab_buffer/op.sp, iq_ratio.py | supply current at rest and its ratio to the prediction |
| benches/classab_buffer/swing.sp | the follower driven to each rail into 10 kOhm to VDD/2: high_v and low_v |
| benches/classab_buffer/ac.sp | the loop gain of the follower, closed for DC through a 1 MH inductor and fed through a 1 F capacitor at INN, at input levels 0.5 V, VDD/2 and VDD - 0.5 V and loads of 2 to 50 pF: pm_deg, gbw_mhz |
| benches/classab_buffer/ac_levels.sp, crossings.py | the same loop gain swept to 10 GHz at every input level from 0.5 V to VDD - 0.5 V in 0.05 V steps and at VDD/2, and the post script that reads the margin at every downward 0 dB crossing: pm_least_deg, with the level (pm_least_vin_v) and frequency (pm_least_mhz) where it lies, and the most crossings at one level (falls_most) |
| benches/classab_buffer/tran.sp | power-up from 0 V in 10 us (start_error_mv), and a 1 V step at 10 and 50 pF (overshoot and 0.1 percent settling) |
| signoff/classab_buffer.toml | benches, the project's binding rows, the six crossings and the planted fault |
| tests/faults/classab_bias.py, .patch | the fault on the class-AB bias pair and the script that writes it |

tests/test_classab_benches.py compares the ac bench's loop gain with an open-loop run at tt, VDD/2 and 10 pF (the second copy of the buffer takes at INN the level that a closed follower settles to): margin within 0.5 degrees and GBW within 1 percent.

## Rows

The specification's binding rows are quiescent_current, swing_high and swing_low. signoff/classab_buffer.toml adds rows of the project's own: phase_margin_loads (at least 50 degrees) and gbw_loads (at least 2 MHz) at every load of 2, 10, 20 and 50 pF and input level, margin_all_levels (at least 50 degrees at every downward 0 dB crossing up to 10 GHz, at every input level of the ac_levels bench and loads of 2, 5, 10, 20 and 50 pF), iq_max (at most 250 uA) and start_up (at most 10 mV at every input level, without load and with 10 kOhm). Each row holds at the five corners of the specification and at the six crossings. Until the layout exists, signoff judges each row on the schematic through the item ROW/schematic, and the row itself stands in signoff/pending.

## Sizing by the tool

`boxsizer size designs/classab_buffer/spec.toml` sizes the buffer with the same search as pcf_ota (differential evolution from a start, by count of generations, with a fixed seed), through the block module in boxsizer/blocks/classab_buffer. It writes designs/classab_buffer/sizing.toml with the predictions of boxsizer.classab at every corner and crossing, from which the schematic is drawn, and CI writes it again and holds it equal to the committed one.

- Variables: the width and length of each matched group (the input pairs, the mirror M5, M6, the cascodes, the class-AB pair, the output pair), the widths of the lower diodes MND1 and MPD1, which set the output pair's quiescent current through the translinear loops, the finger counts of the tails and the sinks (2.5 uA a finger), the lengths of the PMOS and NMOS mirrors and of the two cascode-gate diodes, and the side of the capacitors. The upper diodes are 1.5 times as wide as their class-AB transistor, and every bias finger is 2 um wide.
- Constraints, each less the guard band of spec.toml, at every corner and crossing: iq_max on the supply that boxsizer.classab predicts; swing_high and swing_low on its predicted swing; the saturation margin, 0.1 V above VDSAT, of every device at rest (the diodes aside, and the cascodes M7 and M11 of the left branch each at its own bias) and of the conducting pair and its tail at 0.5 V and VDD - 0.5 V; and phase_margin_loads and gbw_loads at every load and input level, by the loop model. Every finger lies between 2 and 10 um, the range of the tables' width correction.
- The loop model solves the operating point at the three input levels, with the load current of 10 kOhm to VDD/2 in the output pair, looks up the small-signal values of every device in the tables, and solves the small-signal circuit of the whole topology (every transistor on its nets, with the drain current's lag Cdg/gm) for the loop gain -V(OUT)/V(INN), broken at INN as the ac bench breaks it. So it holds the margin with both pairs at VDD/2 and the GBW with the one pair that conducts at each end, with the output gm at that level's load current, and the right-half-plane zero and the poles of the folded-cascode nodes are in it. tests/test_classab_search.py holds it to the ac bench at tt, VDD/2 and 50 pF and at tt, 0.5 V and 2 pF within 3 degrees and 10 percent, and a model with the pairs swapped fails that test.
- The area is the gate area of every device with two one-finger dummies beside each group, and both capacitors.
- Left out: the floating source MPF, MNF of the left branch is held to no saturation margin. Its VSG is the stacks' voltage less M5's VSG, which puts it in triode wherever M5 runs with a lower VSG than the output PMOS; X2 then lies near X1, which leaves the mirror's input where M5 holds it and gives M11 more VDS. The search could not meet a margin on it together with the headroom of M5 and M8 above the output gate.

The search runs 20 generations of 50 candidates from seed 1 with no gradient polish, because in the runs made on this block SLSQP left the polished sizing infeasible once it was drawn on the grid. *Sizing benchmark* gives its time on one core.

The first sizing by hand misses 13 saturation constraints at the hot corners (its PMOS cascode M8 is in triode at ff_hot, as an ngspice operating point confirms), so the search starts from the revision of it that *classab_buffer: first sizing* gives.

## Figures of the committed sizing

The tables below come from the run `signoff run signoff/classab_buffer.toml` on the tree committed as 09b1f8d (on four cores), written by `python3 scripts/classab_table.py` from its values.csv, the stored predictions and the loop model's figures in the sizing file. The supply current lies within 0.11 to 0.53 percent of its prediction at every corner and crossing, and the swing within 0.43 mV. The loop model's least GBW lies within 0.2 percent of the simulated one at every corner; its least margin lies within 1.8 degrees below the simulated one at every corner but fs_cold, where the model puts the least margin at VDD/2 (71.0 degrees) and the run at VDD - 0.5 V (77.6 degrees). At fs_cold with the input at VDD/2 and 50 pF the ac bench reads 84.5 degrees and 9.02 MHz, and the model 71.0 degrees and 10.23 MHz: the floating source MPF, MNF of the left branch is near triode there, with MNF off, and its VDS, which sets the margin, is balanced between two nearly equal currents. The model puts that VDS at 0.20 V and an ngspice operating point of the schematic at 0.32 V; with 0.32 V put into the model it reads 81.8 degrees and 9.06 MHz. These figures come from runs of tests/test_classab_search.py and of one-off scripts, not committed, on the tree committed as 28fbf9a. The error lies on the safe side of the margin, and tests/test_classab_search.py keeps the point as a listed miss, which does not fail CI.

| corner | supply predicted (uA) | supply simulated (uA) | ratio | output pair predicted (uA) | high_v predicted (mV) | high_v simulated (mV) | low_v predicted (mV) | low_v simulated (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 212.8 | 212.2 | 0.9971 | 148.3 | 9.05 | 8.95 | 6.49 | 6.35 |
| ss_hot | 203.0 | 202.7 | 0.9983 | 138.5 | 13.04 | 12.89 | 9.72 | 9.29 |
| ff_cold | 228.8 | 227.9 | 0.9962 | 163.6 | 6.75 | 6.69 | 4.83 | 4.79 |
| sf_hot | 208.0 | 207.7 | 0.9987 | 143.2 | 10.25 | 10.16 | 9.40 | 8.98 |
| fs_cold | 220.6 | 219.4 | 0.9949 | 155.9 | 8.87 | 8.77 | 5.01 | 4.98 |
| ss_cold | 189.5 | 188.5 | 0.9947 | 126.8 | 9.37 | 9.26 | 5.07 | 4.99 |
| ff_hot | 212.6 | 212.4 | 0.9989 | 147.3 | 9.61 | 9.58 | 8.43 | 8.06 |
| ss_hot_bcs | 203.0 | 202.7 | 0.9983 | 138.5 | 13.04 | 12.89 | 9.72 | 9.29 |
| ff_cold_wcs | 228.8 | 227.9 | 0.9962 | 163.6 | 6.75 | 6.69 | 4.83 | 4.79 |
| sf_cold | 197.1 | 196.2 | 0.9958 | 133.9 | 7.10 | 7.03 | 4.92 | 4.83 |
| fs_hot | 224.7 | 224.3 | 0.9983 | 158.9 | 12.28 | 12.17 | 9.10 | 8.84 |

| corner | least margin (deg) | at | model (deg) | at | least GBW (MHz) | at | model (MHz) | at | largest start-up error (mV) | at |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 65.8 | 50p, VDD/2 | 65.1 | 50p, VDD/2 | 4.77 | 2p, VDD - 0.5 V | 4.78 | 2p, VDD - 0.5 V | 0.81 | 0.5 V, no load |
| ss_hot | 68.7 | 50p, VDD/2 | 68.2 | 50p, VDD/2 | 3.75 | 2p, VDD - 0.5 V | 3.75 | 2p, VDD - 0.5 V | 0.64 | 0.5 V, no load |
| ff_cold | 75.0 | 50p, VDD - 0.5 V | 74.9 | 50p, VDD - 0.5 V | 6.33 | 2p, VDD - 0.5 V | 6.34 | 2p, VDD - 0.5 V | 1.08 | 0.5 V, no load |
| sf_hot | 63.9 | 50p, VDD/2 | 63.0 | 50p, VDD/2 | 4.73 | 2p, VDD - 0.5 V | 4.74 | 2p, VDD - 0.5 V | 0.67 | 0.5 V, no load |
| fs_cold | 77.6 | 50p, VDD - 0.5 V | 71.0 | 50p, VDD/2 | 5.59 | 2p, VDD - 0.5 V | 5.60 | 2p, VDD - 0.5 V | 1.02 | 0.5 V, no load |
| ss_cold | 67.4 | 50p, VDD/2 | 66.8 | 50p, VDD/2 | 4.61 | 2p, VDD - 0.5 V | 4.60 | 2p, VDD - 0.5 V | 0.60 | 0.5 V, no load |
| ff_hot | 57.3 | 50p, VDD/2 | 55.5 | 50p, VDD/2 | 5.72 | 2p, VDD - 0.5 V | 5.73 | 2p, VDD - 0.5 V | 0.69 | 0.5 V, no load |
| ss_hot_bcs | 60.0 | 50p, VDD/2 | 59.1 | 50p, VDD/2 | 4.55 | 2p, VDD - 0.5 V | 4.55 | 2p, VDD - 0.5 V | 0.64 | 0.5 V, no load |
| ff_cold_wcs | 79.4 | 50p, VDD - 0.5 V | 79.2 | 50p, VDD - 0.5 V | 5.21 | 2p, VDD - 0.5 V | 5.22 | 2p, VDD - 0.5 V | 1.08 | 0.5 V, no load |
| sf_cold | 62.6 | 50p, VDD/2 | 61.5 | 50p, VDD/2 | 5.15 | 2p, VDD - 0.5 V | 5.14 | 2p, VDD - 0.5 V | 0.64 | 0.5 V, no load |
| fs_hot | 76.5 | 50p, VDD - 0.5 V | 76.3 | 50p, VDD - 0.5 V | 4.59 | 2p, VDD - 0.5 V | 4.60 | 2p, VDD - 0.5 V | 0.96 | 0.5 V, no load |

The least margin, 57.3 degrees, is at ff_hot with the input at VDD/2 and 50 pF, where both pairs conduct and the output carries no load current. The least GBW, 3.75 MHz, is at ss_hot with the input at VDD - 0.5 V and 2 pF, where only the NMOS pair conducts. The largest supply current is 227.9 uA at ff_cold, against 250 uA, and the constraint that binds the search there is iq_max with its 5 percent guard band. The step response overshoots by at most 1.6 percent at 10 pF and 7.7 percent at 50 pF and settles to 0.1 percent within 0.32 us at every corner. The largest start-up error is 1.08 mV (ff_cold, 0.5 V, no load).

| sizing | gate, dummy and capacitor area by the tool's count (um2) | constraints of the tool missed |
|---|---|---|
| first sizing by hand | 1979 | 13 (saturation at the hot corners) |
| its revision, the start of the search | 1748 | 3 (M7 at ff_hot, sf_hot and fs_hot) |
| generated, committed | 1760 | none |

The generated sizing meets the three constraints on M7 that its start misses and ends 12 um2 above the start's area, 11 percent below the first sizing. The capacitors take 2 x 23.25 x 23.25 um2 of it.

The planted fault classab_bias draws MND1 and MPD1 0.79 um long in place of 0.55 um, with the stored predictions left as they are. The model puts the supply of the patched sizing 1.321 times the stored prediction at ss_hot, its least corner, and the run's faults check found quiescent_current/schematic failing in the patched copy, at 1.320 to 1.509 of the prediction at all eleven corners.

## Figures of the first sizing

The first sizing by hand, which the commit 52f3593 signed off on its schematic, met every row as well: least margin 58.8 degrees (ff_hot, VDD/2, 50 pF), least GBW 2.49 MHz (ss_hot, VDD - 0.5 V, 50 pF), largest supply 194.9 uA (fs_hot), largest start-up error 4.11 mV (ff_hot), and supply within 0.21 to 0.56 percent of its prediction. Those figures come from the run `signoff run signoff/classab_buffer.toml` of that commit.
