# classab_buffer

classab_buffer is a unity-gain buffer with a rail-to-rail output for driving loads off the block, drawn in IHP SG13G2 with the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos and two cap_cmim capacitors. It follows the compact rail-to-rail amplifier of Hogervorst, Tero, Eschauzier and Huijsing (*A compact power-efficient 3 V CMOS rail-to-rail input/output operational amplifier for VLSI cell libraries*, sections III and V), without the constant-gm control of its input pairs. This guide gives its pins, circuit, files and the figures of the committed sizing. The buffer has no layout yet; every figure here is of the schematic.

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
- Compensation: CM1 from OUT to FP2 and CM2 from OUT to FN2, the cascode nodes of the summing stage, each a 25 um square of cap_cmim (0.94 pF).

*classab_buffer: first sizing* gives every device, the branch currents and the hand calculation.

## Quiescent current and its prediction

boxsizer.classab solves the buffer's DC point from the device tables at every corner and crossing: first the bias and the summing stage with both input pairs at VDD/2 (each tail at the VDS that its pair leaves it, each mirror output at its own VDS), then both translinear loops with each output device at VDS = VDD/2 and each class-AB transistor and upper diode at its own VSB. It gives the output pair's current and the whole supply current. It predicts the swing from the output devices in triode, each gate at the far level of the summing stage: the output where the PMOS, its gate at the NMOS cascode's source level, sources the current of 10 kOhm to VDD/2, and the same for the NMOS. The tables start at VDS = 0.1 V, so below it the triode current is extended as a*VDS + b*VDS^2 through the origin and the first two columns; tests/test_classab.py holds it within 3 percent of a direct operating point at 20, 50 and 80 mV.

`boxsizer predict designs/classab_buffer/sizing.toml` writes these predictions into the sizing file, one table [predicted.CORNER] for each corner of signoff/classab_buffer.toml. The build never writes them again. The op bench prints iq_ua, and its post script benches/classab_buffer/iq_ratio.py divides it by the stored supply_ua of the same corner for iq_ratio, which the specification holds within 0.75 to 1.25. A changed circuit is thus measured against the prediction stored before the change.

## Files

| file | holds |
|---|---|
| designs/classab_buffer/sizing.toml | the sizing (by hand) and the stored predictions |
| designs/classab_buffer/classab_buffer.sch, .sym | the generated schematic and the drawn symbol |
| designs/classab_buffer/spec.toml | the input of the sizing tool |
| benches/classab_buffer/op.sp, iq_ratio.py | supply current at rest and its ratio to the prediction |
| benches/classab_buffer/swing.sp | the follower driven to each rail into 10 kOhm to VDD/2: high_v and low_v |
| benches/classab_buffer/ac.sp | the loop gain of the follower, closed for DC through a 1 MH inductor and fed through a 1 F capacitor at INN, at input levels 0.5 V, VDD/2 and VDD - 0.5 V and loads of 2 to 50 pF: pm_deg, gbw_mhz |
| benches/classab_buffer/tran.sp | power-up from 0 V in 10 us (start_error_mv), and a 1 V step at 10 and 50 pF (overshoot and 0.1 percent settling) |
| signoff/classab_buffer.toml | benches, the project's binding rows, the six crossings and the planted fault |
| tests/faults/classab_bias.py, .patch | the fault on the class-AB bias pair and the script that writes it |

tests/test_classab_benches.py compares the ac bench's loop gain with an open-loop run at tt, VDD/2 and 10 pF (the second copy of the buffer takes at INN the level that a closed follower settles to): margin within 0.5 degrees and GBW within 1 percent.

## Rows

The specification's binding rows are quiescent_current, swing_high and swing_low. signoff/classab_buffer.toml adds rows of the project's own: phase_margin_loads (at least 50 degrees) and gbw_loads (at least 2 MHz) at every load of 2, 10, 20 and 50 pF and input level, iq_max (at most 250 uA) and start_up (at most 10 mV at every input level, without load and with 10 kOhm). Each row holds at the five corners of the specification and at the six crossings. Until the layout exists, signoff judges each row on the schematic through the item ROW/schematic, and the row itself stands in signoff/pending.

## Figures of the committed sizing

The tables below come from the run `signoff run signoff/classab_buffer.toml` of the commit that adds this guide, written by `python3 scripts/classab_table.py` from its values.csv and the stored predictions. The supply current lies within 0.21 to 0.56 percent of its prediction at every corner and crossing, and the swing within 0.65 mV.

| corner | supply predicted (uA) | supply simulated (uA) | ratio | output pair predicted (uA) | high_v predicted (mV) | high_v simulated (mV) | low_v predicted (mV) | low_v simulated (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 180.7 | 181.2 | 1.0027 | 125.7 | 4.46 | 4.41 | 5.85 | 5.65 |
| ss_hot | 174.3 | 174.6 | 1.0021 | 119.3 | 6.45 | 6.45 | 9.07 | 8.42 |
| ff_cold | 190.3 | 191.0 | 1.0034 | 135.2 | 3.30 | 3.24 | 4.30 | 4.25 |
| sf_hot | 178.1 | 178.6 | 1.0027 | 123.1 | 5.02 | 5.06 | 8.76 | 8.22 |
| fs_cold | 184.1 | 185.0 | 1.0045 | 129.1 | 4.41 | 4.33 | 4.45 | 4.41 |
| ss_cold | 156.6 | 157.5 | 1.0056 | 101.9 | 4.68 | 4.60 | 4.57 | 4.45 |
| ff_hot | 183.5 | 184.1 | 1.0035 | 128.4 | 4.71 | 4.88 | 7.85 | 7.50 |
| ss_hot_bcs | 174.3 | 174.6 | 1.0021 | 119.3 | 6.45 | 6.45 | 9.07 | 8.42 |
| ff_cold_wcs | 190.3 | 191.0 | 1.0034 | 135.2 | 3.30 | 3.24 | 4.30 | 4.25 |
| sf_cold | 161.7 | 162.5 | 1.0047 | 106.9 | 3.52 | 3.43 | 4.44 | 4.31 |
| fs_hot | 194.5 | 194.9 | 1.0022 | 139.3 | 6.05 | 6.12 | 8.21 | 7.90 |

| corner | least margin (deg) | at | least GBW (MHz) | at | largest start-up error (mV) | at |
|---|---|---|---|---|---|---|
| tt | 67.5 | 50p, VDD/2 | 3.17 | 2p, VDD - 0.5 V | 0.40 | VDD - 0.5 V, no load |
| ss_hot | 67.4 | 50p, VDD/2 | 2.49 | 50p, VDD - 0.5 V | 2.12 | VDD - 0.5 V, no load |
| ff_cold | 62.2 | 50p, VDD/2 | 4.17 | 2p, VDD - 0.5 V | 0.21 | VDD - 0.5 V, no load |
| sf_hot | 62.9 | 50p, VDD/2 | 3.05 | 50p, VDD - 0.5 V | 3.55 | VDD - 0.5 V, no load |
| fs_cold | 66.7 | 50p, VDD/2 | 3.71 | 2p, VDD - 0.5 V | 0.16 | VDD - 0.5 V, no load |
| ss_cold | 69.4 | 50p, VDD/2 | 3.22 | 2p, VDD - 0.5 V | 0.15 | VDD - 0.5 V, no load |
| ff_hot | 58.8 | 50p, VDD/2 | 3.55 | 50p, VDD - 0.5 V | 4.11 | VDD - 0.5 V, no load |
| ss_hot_bcs | 61.8 | 50p, VDD/2 | 3.01 | 50p, VDD - 0.5 V | 2.12 | VDD - 0.5 V, no load |
| ff_cold_wcs | 69.3 | 50p, VDD/2 | 3.44 | 2p, VDD - 0.5 V | 0.21 | VDD - 0.5 V, no load |
| sf_cold | 65.7 | 50p, VDD/2 | 3.58 | 2p, VDD - 0.5 V | 0.18 | VDD - 0.5 V, no load |
| fs_hot | 64.1 | 50p, VDD/2 | 2.97 | 50p, VDD - 0.5 V | 2.27 | VDD - 0.5 V, no load |

The least margin, 58.8 degrees, is at ff_hot with the input at VDD/2 and 50 pF, where both pairs conduct and the output carries no load current. The least GBW, 2.49 MHz, is at ss_hot with the input at VDD - 0.5 V and 50 pF, where only the NMOS pair conducts. The step response has at most 0.76 percent overshoot (50 pF) and settles to 0.1 percent within 0.29 us at every corner. The largest supply current is 194.9 uA at fs_hot, against 250 uA.

The planted fault classab_bias draws MND1 and MPD1 0.75 um long in place of 0.5 um, with the stored predictions left as they are. The model puts the supply of the patched sizing 1.33 times the stored prediction at ss_hot, its least corner, and signoff's faults check finds quiescent_current/schematic failing in the patched copy.
