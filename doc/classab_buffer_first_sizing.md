# classab_buffer: first sizing

This note gives the first sizing of the buffer, committed as designs/classab_buffer/sizing.toml (`source = "hand"`) in 52f3593 and since replaced there by the generated sizing, and the calculation at tt behind it. Each figure stands beside the figure that the run `signoff run signoff/classab_buffer.toml` simulated on the schematic of this sizing (the run on the tree committed as 52f3593, on 8 cores; its table lies in build/signoff/classab_buffer/spec/values.csv, which is not committed). The circuit is described in *classab_buffer*, the user guide of the block.

The sizing began from the schematic-level feasibility probe that the plan of the buffer quotes (output PMOS of about 240/0.5 um, NMOS of 48/0.5 um, Miller capacitors of about 3 pF), and was then changed in ngspice runs at tt, ss_hot and ff_cold of an exploration netlist, which is not committed, so the figures of this list can't be rerun from the project. That netlist had the devices below, except for bias devices of 0.5 and 1 um fingers of the same W/L. Two changes came from those runs:

- With the Miller capacitors at the gates of the output devices, the margin at VDD/2 and 50 pF was 50.2 degrees at ff_cold. With the same capacitors at the cascode nodes of the summing stage (FP2 and FN2), which *boxsizer architecture* (Buffer classab_buffer) allows, it was 64.1 degrees, and the least GBW at the ends rose from 2.34 to 2.58 MHz at ss_hot. The committed circuit compensates at the cascode nodes.
- With capacitors of 0.94 pF each (25 um squares), the least GBW at the ends was above 2.4 MHz at these corners, so the 3 pF of the probe were not needed.

## Devices

Every bias device has fingers of 2 um, because the device tables correct the width for fingers of 2 to 10 um only. PMOS mirrors are 2 um long and NMOS mirrors 4 um. Widths are of one device; the pair groups hold two.

| group | devices | W/L (um) | fingers | current at tt (uA) |
|---|---|---|---|---|
| ref | MB1 (diode) | 8/2 | 4 | 10 (IBIAS) |
| nfeed, nref | MB2 into the NMOS diode MB3 | 4/2, 4/4 | 2, 2 | 5 |
| vcnfeed, vcndiode | MB4 into MB5, which sets VCN | 2/2, 2/16 | 1, 1 | 2.5 |
| vcpsink, vcpdiode | MB6 out of MB7, which sets VCP | 2/4, 2/8 | 1, 1 | 2.5 |
| tailp, ppair | MTP, MP1 and MP2 | 6/2, 16/1 | 3, 2 | 7.5 tail |
| tailn, npair | MTN, MN1 and MN2 | 4/4, 4/1 | 2, 2 | 5 tail |
| sink | M9, M10 | 8/4 | 4 | 10 each |
| top | M5, M6 (the mirror) | 4/1 | 2 | 8.75 each |
| pcas, ncas | M7, M8 and M11, M12 | 4/0.5 | 2 | 6.25 each |
| abp, abn | MPF, MPAB and MNF, MNAB | 4/0.5, 2/0.5 | 1 | 6.25 per pair |
| abfeed, dn2, dn1 | MSN into MND2 over MND1 | 4/2, 3/0.5, 2.4/0.5 | 2, 1, 1 | 5 |
| absink, dp2, dp1 | MSP out of MPD2 under MPD1 | 4/4, 6/0.5, 12/0.5 | 2, 1, 2 | 5 |
| outp, outn | MPO, MNO | 240/0.5, 48/0.5 | 24, 8 | Iq |
| capacitor | CM1 (FP2 to OUT), CM2 (FN2 to OUT) | 25 x 25 cap_cmim | | |

## Branch currents

Every mirror copies a whole number of fingers of its reference, 2.5 uA a finger. At VDD/2 both input pairs conduct their whole tails, 3.75 uA in each PMOS and 2.5 uA in each NMOS of the pairs. Each sink carries 10 uA, and the PMOS half of the input returns 3.75 uA through it, so each branch of the summing stage carries 10 - 3.75 = 6.25 uA. Each device of the top mirror then carries 6.25 + 2.5 = 8.75 uA.

Whole supply current, every branch that a PMOS draws from VDD: 10 (ref) + 5 (nfeed) + 2.5 (vcnfeed) + 7.5 (tailp) + 2 x 8.75 (top) + 5 (abfeed) + 2.5 (through vcpdiode) + 5 (through dp1 and dp2) + Iq = 55 uA + Iq.

## Translinear loops

The NMOS loop runs from VSS through MND1 and MND2 up to VABN, and back down through MNAB and MNO: VGS(MND1) + VGS(MND2) = VGS(MNAB) + VGS(MNO). The PMOS loop is the same from VDD with MPD1, MPD2, MPAB and MPO. In weak inversion, with equal thresholds and no body effect, each loop gives a product of current densities:

    I_d1 * I_d2 / (S_d1 * S_d2) = Iq * I_ab / (S_out * S_ab),  S = W/L

so Iq = K / I_ab with K = I_d^2 * S_out * S_ab / (S_d1 * S_d2). The class-AB pair shares the branch current, I_abn + I_abp = 6.25 uA, and both loops hold the same Iq, so Iq = (K_n + K_p) / 6.25 uA.

- NMOS: K_n = (5 uA)^2 x 96 x 4 / (4.8 x 6) = 3.33e-10 A^2.
- PMOS: K_p = (5 uA)^2 x 480 x 8 / (24 x 12) = 3.33e-10 A^2.
- Iq = 6.67e-10 / 6.25e-6 = 107 uA, and the supply 55 + 107 = 162 uA.

The simulated output current at tt is 126 uA and the supply 181.2 uA, 18 percent and 12 percent above. The calculation leaves out the body effect of MND2 and MNAB (and of the PMOS), and the output devices' VDS of VDD/2 against their diodes' VGS of about 0.7 V. boxsizer.classab solves both loops with each device at its own VDS and VSB, and predicts 125.7 uA and 180.7 uA.

## Output gm, Miller capacitors and the loop

gm/ID of each device is read from the project's device tables at tt at its current density (a table lookup, not a simulation of the circuit):

| quantity | value |
|---|---|
| gm/ID of MPO and MNO at 107 uA | 12.9 and 12.6 per V |
| output gm at zero load current | 107 uA x (12.9 + 12.6) = 2.73 mS |
| gm/ID of MN1 at 2.5 uA, MP1 at 3.75 uA | 14.6 and 12.6 per V |
| gm of one NMOS and one PMOS of the pairs | 36.6 uS and 47.2 uS |
| each Miller capacitor, 1.5 fF/um2 x 625 um2 and the edge | 0.94 pF |
| C = CM1 + CM2 | 1.88 pF |

Both capacitors return the output to the summing stage, so the unity-gain frequency of the loop is the gm of the conducting input devices over 2 pi C:

| figure | calculation | hand | simulated |
|---|---|---|---|
| GBW at 0.5 V, 2 pF (PMOS pair only) | 47.2 uS / (2 pi x 1.88 pF) | 3.99 MHz | 3.94 MHz |
| GBW at VDD - 0.5 V, 2 pF (NMOS pair only) | 36.6 uS / (2 pi x 1.88 pF) | 3.09 MHz | 3.17 MHz |
| GBW at VDD/2, 50 pF (both pairs) | 83.8 uS / (2 pi x 1.88 pF) | 7.08 MHz | 7.14 MHz |
| margin at VDD/2, 50 pF, Miller two-pole estimate | output pole gm_out / (2 pi CL) = 8.69 MHz; 90 - atan(7.08 / 8.69) | 50.8 degrees | 67.5 degrees |
| margin at VDD/2, 50 pF, cascode-compensation estimate | output pole gm_out C / (2 pi C1 CL) = 45.4 MHz, C1 = 0.36 pF of output gates; 90 - atan(7.08 / 45.4) | 81.1 degrees | 67.5 degrees |

The two estimates of the margin bracket the simulated one. The first treats the capacitors as if they went to the output gates. The second splits the poles as compensation at the cascode nodes does, but leaves out the poles of the cascode nodes themselves (gm of M8 or M12 over each capacitor: 52 uS and 97 uS give 8.8 and 16.5 MHz), which the simulated margin shows. These poles are why a closed form of two poles can't be trusted within a few degrees here, and why the sizing tool's loop model will have to take the summing stage's nodes in full.

## Simulated over the corners

The same run gives, over the five corners and six crossings: least margin 58.8 degrees (ff_hot, VDD/2, 50 pF), least GBW 2.49 MHz (ss_hot, VDD - 0.5 V, 50 pF), largest supply current 194.9 uA (fs_hot), largest start-up error 4.11 mV (ff_hot, VDD - 0.5 V, no load), and quiescent current ratios from 1.0021 to 1.0056 against the stored predictions. *classab_buffer* gives the whole table.

## Revision for the saturation margins

The sizing tool holds every device of the buffer 0.1 V above its VDSAT at rest, by the device tables (the diodes aside), and the conducting pair and its tail at both ends of the input range. The first sizing misses this at the hot corners. Its model, boxsizer.classab, puts the PMOS cascode M8 at a VSD below its VDSAT at ff_hot, sf_hot, fs_hot and ss_hot, and the NMOS cascode M12 likewise at ff_hot and fs_hot. An ngspice operating point of the schematic agrees at ff_hot (3.0 V, 125 C): M8 sits at VSD = 67 mV against a VDSAT of 302 mV, and M12 at 144 mV against 181 mV. Every row of the specification still passes, because the buffer's loop gain is large, but the summing stage then works with a cascode in triode.

The cause is the headroom above the PMOS output gate: at ff_hot the output PMOS has a VSG of only 0.54 V, and the mirror M6 and the cascode M8 share it. The start of the search in designs/classab_buffer/spec.toml is therefore this sizing, revised by hand with the model's node voltages printed at ff_hot, sf_hot, ss_cold, ff_cold and tt:

| change | from | to | why |
|---|---|---|---|
| MPO (outp) | 240/0.5 um | 100/0.5 um | VSG of the output PMOS from 0.54 to 0.62 V at ff_hot |
| MPD1 (dp1) | 12 um | 5 um | the same current density as the narrower MPO |
| MNO (outn), MND1 (dn1) | 48 and 2.4 um | 30 and 2 um | VGS of the output NMOS up, for M10 and M12 |
| M5, M6 (top) | 4/1 um | 30/0.5 um | VDSAT from 0.32 to 0.16 V at ff_hot |
| M7, M8 and M11, M12 (pcas, ncas) | 4/0.5 um | 20/0.5 um | VDSAT of 0.17 and 0.15 V |
| MB7 (vcpdiode), MB5 (vcndiode) | 2/8 and 2/16 um | 2/2 and 2/7 um | VCP and VCN moved so that each pair of the summing stage splits its headroom |
| NMOS mirrors | 4 um long | 1.5 um long | VDSAT of the sinks M9, M10 from 0.33 to 0.23 V at ff_hot |

By the tool's model the revised sizing meets every constraint of the search but three: the saturation margin of M7, the cascode of the left branch, at ff_hot, sf_hot and fs_hot, which the search holds at M7's own bias (X1, M7's drain, sits one VSG of M5 below VDD, and M5 runs at a lower VSG than the output PMOS). Its area is 1748 um2 of gate, dummy and capacitor area against 1979 um2 for the first sizing on the same count, and its least GBW is 2.58 MHz, 12 percent above 2.3 MHz, the row's 2 MHz with its guard band. These figures are the model's; the revision was not simulated by itself. The sizing that the tool finds from it is simulated in *classab_buffer*.
