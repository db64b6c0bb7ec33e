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

The buffer is an amplifier that its benches wire as a follower (OUT to INN). The input may sit anywhere from 0.5 V to VDD - 0.5 V, and margin_all_levels holds the follower stable at every 0.05 V of that range. Into 10 kOhm to VDD/2 the output reaches within 27 mV of each rail at every corner; the first table of Figures of the committed sizing gives each corner's figure.

## Circuit

designs/classab_buffer/classab_buffer.sch is generated from designs/classab_buffer/sizing.toml by `boxsizer schematic`, and the symbol classab_buffer.sym is drawn by hand. The device names below are those of the schematic.

- Bias: the PMOS diode MB1 takes the reference current. PMOS mirrors of it feed the NMOS diode MB3 (gate net NB), the long NMOS diode MB5 that sets the NMOS cascode gate VCN, the PMOS tail MTP and the class-AB stack MSN. NMOS mirrors of MB3 feed the long PMOS diode MB7 (VCP), the NMOS tail MTN, the sinks M9 and M10 of the summing stage and the class-AB stack MSP.
- Input: an NMOS pair MN1, MN2 with its tail to VSS and a PMOS pair MP1, MP2 with its tail from VDD. At VDD/2 both conduct; near 0.5 V only the PMOS pair does, and near VDD - 0.5 V only the NMOS pair. Without gm control the unity-gain frequency at VDD/2 is the sum of both.
- Summing stage: a folded cascode. The NMOS pair's drains fold into the sources of the PMOS cascodes M7, M8, and the PMOS pair's drains into the sources of the NMOS cascodes M11, M12. The PMOS mirror M5, M6 takes its gate from the left branch and gives one drive signal on the right. The left branch holds a floating source MPF, MNF, a copy of the class-AB pair, so that both branches see the same voltages.
- Class-AB control: the PMOS MPAB and the NMOS MNAB in parallel between the output gates GP and GN, their gates held by two diode stacks: MND2 over MND1 from VSS (VABN) and MPD2 under MPD1 from VDD (VABP). Each stack with its class-AB transistor and output device forms a translinear loop, VGS(MND1) + VGS(MND2) = VGS(MNAB) + VGS(MNO), and the same for the PMOS. The class-AB bias pair, MND1 and MPD1, sets the quiescent current of the output pair.
- Output: MPO from VDD and MNO to VSS.
- Compensation: CM1 from OUT to FP2 and CM2 from OUT to FN2, the cascode nodes of the summing stage, each a square of cap_cmim whose side the sizing gives.

The cascode compensation has a resonance near 100 MHz, formed by each output gate with its cascode and the capacitor into the cascode's source. At rest both class-AB transistors conduct and damp both output gates. Where the output sinks the load current MNAB turns off, and where it sources MPAB does, so that output gate is held only by its cascode, and the resonance peaks higher as the cascode's gm falls against the input pairs' gm. A sizing with too little current in the summing branch for its input pairs and capacitors oscillates there, at the cold corners with the input near the level where the second pair turns on. The search therefore holds every local maximum of the loop gain above its first crossing at least 3 dB below 0 dB at every level and load that it evaluates, and each class-AB transistor at no less than 30 percent of the summing branch's current at rest.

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

tests/test_classab_benches.py compares the ac bench's loop gain with an open-loop run at tt, VDD/2 and 10 pF (the second copy of the buffer takes at INN the level that a closed follower settles to): margin within 0.5 degrees and GBW within 1 percent. It also runs ac_levels on tests/cases/classab_buffer/unstable_follower.spice, the netlist of an earlier sizing that oscillates, at ff_cold with 10 pF. There the loop gain at 1.15 V falls through 0 dB a second time with a negative margin, and a transient of the same follower kicked at its input (tests/cases/classab_buffer/kick.sp) keeps ringing at a frequency within 20 percent of that crossing's. tests/test_classab_crossings.py holds the post script to loop gains calculated by hand.

## Rows

The specification's binding rows are quiescent_current, swing_high and swing_low. signoff/classab_buffer.toml adds rows of the project's own: phase_margin_loads (at least 50 degrees) and gbw_loads (at least 2 MHz) at every load of 2, 10, 20 and 50 pF and input level, margin_all_levels (at least 50 degrees at every downward 0 dB crossing up to 10 GHz, at every input level of the ac_levels bench and loads of 2, 5, 10, 20 and 50 pF), iq_max (at most 250 uA) and start_up (at most 10 mV at every input level, without load and with 10 kOhm). Each row holds at the five corners of the specification and at the six crossings. Until the layout exists, signoff judges each row on the schematic through the item ROW/schematic, and the row itself stands in signoff/pending.

## Sizing by the tool

`boxsizer size designs/classab_buffer/spec.toml` sizes the buffer with the same search as pcf_ota (differential evolution from a start, by count of generations, with a fixed seed), through the block module in boxsizer/blocks/classab_buffer. It writes designs/classab_buffer/sizing.toml with the predictions of boxsizer.classab at every corner and crossing, from which the schematic is drawn, and CI writes it again and holds it equal to the committed one.

- Variables: the width and length of each matched group (the input pairs, the mirror M5, M6, the cascodes, the class-AB pair, the output pair), the widths of the lower diodes MND1 and MPD1, which set the output pair's quiescent current through the translinear loops, the finger counts of the tails and the sinks (2.5 uA a finger), the lengths of the PMOS and NMOS mirrors and of the two cascode-gate diodes, and the side of the capacitors. The upper diodes are 1.5 times as wide as their class-AB transistor, and every bias finger is 2 um wide.
- Constraints, each less the guard band of spec.toml, at every corner and crossing: iq_max on the supply that boxsizer.classab predicts; swing_high and swing_low on its predicted swing; the saturation margin, 0.1 V above VDSAT, of every device at rest (the diodes aside, and the cascodes M7 and M11 of the left branch each at its own bias) and of the conducting pair and its tail at 0.5 V and VDD - 0.5 V; the current of each class-AB transistor at rest, at least class_ab_share (0.3) of the summing branch's; phase_margin_loads and gbw_loads at every load and input level of those rows, by the loop model; margin_all_levels at every load of its row and at every input level that the search evaluates; and every local maximum of the loop gain above its first crossing at least peak_db (3 dB) below 0 dB, at the same loads and levels. Every finger lies between 2 and 10 um, the range of the tables' width correction.
- Input levels: the three levels of phase_margin_loads, and 0.75, 1.0 and 1.25 V above ground and below VDD (from_rail_v in spec.toml), nine at each supply. margin_all_levels holds every 0.05 V of the range in the bench, 41 to 53 levels, whose operating points the search would have to solve at every candidate.
- The loop model solves the operating point at every input level of the search, with the load current of 10 kOhm to VDD/2 in the output pair, looks up the small-signal values of every device in the tables, and solves the small-signal circuit of the whole topology (every transistor on its nets, with the drain current's lag Cdg/gm) for the loop gain -V(OUT)/V(INN), broken at INN as the ac bench breaks it, from 10 Hz to 3 GHz. It solves each level once without the load capacitor and scales the result for each load. Its margin is the least over every downward crossing of 0 dB, and its GBW the frequency of the first. So it holds the margin with both pairs at VDD/2 and the GBW with the one pair that conducts at each end, with the output gm at that level's load current, and the right-half-plane zero, the poles of the folded-cascode nodes and the resonance of the compensation are in it. tests/test_classab_search.py holds it to the ac bench at tt, VDD/2 and 50 pF, at tt, 0.5 V and 2 pF and at fs_cold, VDD/2 and 50 pF within 3 degrees and 10 percent. A model with the pairs swapped fails that test at ff_cold, 0.5 V and 50 pF on the committed sizing, and at tt, 0.5 V and 2 pF on the earlier sizing of unstable_follower.spice; on the committed sizing at tt, 0.5 V and 2 pF it stays within the bounds, because both pairs run at 7.5 uA there, and that case is a listed miss. On the earlier sizing at ff_cold_wcs, 1.15 V and 10 pF, the model's peak lies above 0 dB within 15 percent of the frequency of the bench's second crossing.
- The area is the gate area of every device with two one-finger dummies beside each group, and both capacitors.
- Left out: the floating source MPF, MNF of the left branch is held to no saturation margin. Its VSG is the stacks' voltage less M5's VSG, which puts it in triode wherever M5 runs with a lower VSG than the output PMOS; X2 then lies near X1, which leaves the mirror's input where M5 holds it and gives M11 more VDS. The search could not meet a margin on it together with the headroom of M5 and M8 above the output gate.

The search runs 20 generations of 50 candidates from seed 1 with no gradient polish, because in the runs made on this block SLSQP left the polished sizing infeasible once it was drawn on the grid. *Sizing benchmark* gives its time on one core.

The first sizing by hand misses 19 saturation constraints of the present tool, most at the hot corners (its PMOS cascode M8 is in triode at ff_hot, as an ngspice operating point confirms), so the search starts from the revision of it that *classab_buffer: first sizing* gives.

## Figures of the committed sizing

The tables below come from the run `signoff run signoff/classab_buffer.toml` on the tree committed as 8205c35 (on eight cores), written by `python3 scripts/classab_table.py` from its values.csv, the stored predictions and the loop model's figures in the sizing file. The supply current lies within 0.01 to 0.24 percent of its prediction at every corner and crossing, and the swing within 0.51 mV. The loop model's least margin lies within 0.4 degrees below the simulated one at every corner, and its least GBW within 0.3 percent.

| corner | supply predicted (uA) | supply simulated (uA) | ratio | output pair predicted (uA) | high_v predicted (mV) | high_v simulated (mV) | low_v predicted (mV) | low_v simulated (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 129.6 | 129.7 | 1.0007 | 58.4 | 18.85 | 18.47 | 11.67 | 11.53 |
| ss_hot | 126.3 | 126.3 | 1.0001 | 55.0 | 26.63 | 26.12 | 17.93 | 17.50 |
| ff_cold | 136.3 | 136.7 | 1.0024 | 64.8 | 14.48 | 14.21 | 8.33 | 8.31 |
| sf_hot | 128.5 | 128.5 | 1.0002 | 56.8 | 22.09 | 21.68 | 17.33 | 16.89 |
| fs_cold | 132.9 | 133.1 | 1.0020 | 61.7 | 17.76 | 17.44 | 8.72 | 8.71 |
| ss_cold | 118.0 | 118.2 | 1.0014 | 48.5 | 18.45 | 18.09 | 9.02 | 8.94 |
| ff_hot | 131.1 | 131.1 | 1.0003 | 58.9 | 21.11 | 20.71 | 15.45 | 15.06 |
| ss_hot_bcs | 126.3 | 126.3 | 1.0001 | 55.0 | 26.63 | 26.12 | 17.93 | 17.50 |
| ff_cold_wcs | 136.3 | 136.7 | 1.0024 | 64.8 | 14.48 | 14.21 | 8.33 | 8.31 |
| sf_cold | 121.0 | 121.3 | 1.0021 | 51.1 | 14.90 | 14.56 | 8.72 | 8.61 |
| fs_hot | 136.9 | 136.9 | 1.0003 | 64.3 | 25.39 | 24.97 | 16.62 | 16.40 |

| corner | least margin (deg) | at | model (deg) | at | least GBW (MHz) | at | model (MHz) | at | largest start-up error (mV) | at |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 63.5 | 50p, VDD/2 | 63.2 | 50p, VDD/2 | 3.48 | 2p, VDD - 0.5 V | 3.49 | 10p, VDD - 0.5 V | 0.14 | 0.5 V, 10 kOhm |
| ss_hot | 67.9 | 50p, VDD/2 | 67.6 | 50p, VDD/2 | 2.82 | 2p, VDD - 0.5 V | 2.82 | 2p, VDD - 0.5 V | 0.17 | 0.5 V, 10 kOhm |
| ff_cold | 58.2 | 50p, VDD/2 | 58.0 | 50p, VDD/2 | 4.53 | 2p, VDD - 0.5 V | 4.54 | 2p, VDD - 0.5 V | 0.11 | 0.5 V, 10 kOhm |
| sf_hot | 63.8 | 50p, VDD/2 | 63.5 | 50p, VDD/2 | 3.55 | 2p, 0.5 V | 3.54 | 2p, 0.5 V | 0.17 | 0.5 V, 10 kOhm |
| fs_cold | 63.0 | 50p, VDD/2 | 62.8 | 50p, VDD/2 | 3.98 | 2p, VDD - 0.5 V | 3.99 | 2p, VDD - 0.5 V | 0.12 | 0.5 V, 10 kOhm |
| ss_cold | 65.5 | 50p, VDD/2 | 65.5 | 50p, VDD/2 | 3.32 | 2p, VDD - 0.5 V | 3.32 | 10p, VDD - 0.5 V | 0.14 | 0.5 V, 10 kOhm |
| ff_hot | 58.7 | 50p, VDD/2 | 58.3 | 50p, VDD/2 | 4.37 | 2p, VDD - 0.5 V | 4.37 | 2p, VDD - 0.5 V | 0.16 | 0.5 V, 10 kOhm |
| ss_hot_bcs | 60.0 | 50p, VDD/2 | 59.6 | 50p, VDD/2 | 3.43 | 2p, VDD - 0.5 V | 3.43 | 10p, VDD - 0.5 V | 0.17 | 0.5 V, 10 kOhm |
| ff_cold_wcs | 66.6 | 50p, VDD/2 | 66.4 | 50p, VDD/2 | 3.73 | 2p, VDD - 0.5 V | 3.73 | 2p, VDD - 0.5 V | 0.11 | 0.5 V, 10 kOhm |
| sf_cold | 61.5 | 50p, VDD/2 | 61.5 | 50p, VDD/2 | 3.72 | 2p, VDD - 0.5 V | 3.71 | 2p, VDD - 0.5 V | 0.13 | 0.5 V, 10 kOhm |
| fs_hot | 64.7 | 50p, VDD/2 | 64.4 | 50p, VDD/2 | 3.46 | 2p, VDD - 0.5 V | 3.45 | 2p, VDD - 0.5 V | 0.14 | 0.5 V, 10 kOhm |

The least margin, 58.2 degrees at the three levels, is at ff_cold with the input at VDD/2 and 50 pF, where both pairs conduct and the output carries no load current. The least GBW, 2.82 MHz, is at ss_hot with the input at VDD - 0.5 V and 2 pF, where only the NMOS pair conducts. The largest supply current is 136.9 uA at fs_hot, against 250 uA. The largest start-up error is 0.17 mV (ss_hot and ss_hot_bcs, 0.5 V, 10 kOhm). tran.sp reads a rising 1 V step with a time step of 5 ns, which cuts the peak of the overshoot, so its overshoot figures (at most 1.1 percent at 10 pF and 2.5 percent at 50 pF) are lower than those of the response itself. The step settles to 0.1 percent within 0.27 us at every corner.

The third table gives margin_all_levels, the least margin over every downward crossing at every input level from 0.5 V to VDD - 0.5 V in 0.05 V steps, with the input level where it lies, beside the loop model's least over the nine levels of the search. The loop gain falls through 0 dB once at every level, load and corner of the run, and the least margin lies at 50 pF within 0.15 V of VDD/2 at every corner, where the loop model puts it too. The constraints of the search with the least slack are the finger widths, the saturation margins of M7, M8 (ff_hot) and M5, M6 (ss_cold, ss_hot) and gbw_loads at ss_hot.

| corner | least margin at every level (deg) | at | input level (V) | model (deg) | at | input level (V) |
|---|---|---|---|---|---|---|
| tt | 63.1 | 50p | 1.80 | 63.2 | 50p | 1.65 |
| ss_hot | 67.5 | 50p | 1.65 | 67.4 | 50p | 1.75 |
| ff_cold | 58.0 | 50p | 1.95 | 58.0 | 50p | 1.80 |
| sf_hot | 63.4 | 50p | 1.65 | 63.2 | 50p | 1.75 |
| fs_cold | 62.8 | 50p | 1.90 | 62.8 | 50p | 1.80 |
| ss_cold | 65.3 | 50p | 1.60 | 65.4 | 50p | 1.75 |
| ff_hot | 58.4 | 50p | 1.65 | 58.2 | 50p | 1.75 |
| ss_hot_bcs | 59.6 | 50p | 1.65 | 59.4 | 50p | 1.75 |
| ff_cold_wcs | 66.4 | 50p | 1.95 | 66.4 | 50p | 1.80 |
| sf_cold | 61.3 | 50p | 1.60 | 61.3 | 50p | 1.75 |
| fs_hot | 64.4 | 50p | 1.95 | 64.4 | 50p | 1.80 |

| sizing | gate, dummy and capacitor area by the tool's count (um2) | constraints of the tool missed |
|---|---|---|
| first sizing by hand | 1979 | 19 (saturation, most at the hot corners) |
| its revision, the start of the search | 1748 | 5 (M7 at ff_hot, sf_hot and fs_hot; class_ab_share at ss_cold and sf_cold) |
| generated before margin_all_levels (tests/cases/classab_buffer/unstable_sizing.toml) | 1760 | 112 (margin_all_levels, loop_peak and class_ab_share) |
| generated, committed | 1992 | none |

The committed sizing draws both tails at 7.5 uA and the sinks of the summing stage at 17.5 uA, so that 10 uA or more runs in each cascode and in the class-AB pair. By boxsizer.classab each class-AB transistor carries 37 to 63 percent of it at rest, and the output pair 49 to 65 uA; ngspice operating points of the schematic netlist of 8205c35 at tt, ss_cold and fs_hot, run once by a script that is not committed, give the same currents within 0.1 uA. The capacitors take 2 x 26.64 x 26.64 um2 of the area.

The planted fault classab_bias draws MND1 and MPD1 1.28 um long in place of 0.78 um, with the stored predictions left as they are. The model puts the supply of the patched sizing 1.320 times the stored prediction at ss_hot, its least corner, and the run's faults check found quiescent_current/schematic failing in the patched copy.

## Figures of the first sizing

The first sizing by hand, which the commit 52f3593 signed off on its schematic, met every row as well: least margin 58.8 degrees (ff_hot, VDD/2, 50 pF), least GBW 2.49 MHz (ss_hot, VDD - 0.5 V, 50 pF), largest supply 194.9 uA (fs_hot), largest start-up error 4.11 mV (ff_hot), and supply within 0.21 to 0.56 percent of its prediction. Those figures come from the run `signoff run signoff/classab_buffer.toml` of that commit.
